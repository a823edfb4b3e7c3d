# Sense-timing trim, first run

Note that this first run of `make trim` was made before read_path bounded its step over the
timed reads (design notes, Benches and simulation): its splits read high, and code 4 passed where
the run of records/trim.md, with the time grid, refuses it at tt, ss and sf. Its codes are not
used.

`make trim` of 2026-12-24 ran, at each process corner and on one core a corner:

```
signoff sim scripts/trim.toml trim --corner tt,ss,ff,sf,fs -j 5 --out build/trim_run
```

For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design review M5). It then steps TRIM from 7 down on the read_path deck with the scaled wiring, at 1.08 and 1.32 V and -40 and 125 C, and keeps the first code whose split_mv is 90 mV or more at all four. A code is left at its first failing end, and the low supply at 125 C, the thinnest end, runs first. At the chosen code the four ends run again with the nominal wiring, and March C- on the whole macro (benches/march.sp, scaled wiring) confirms the code at the corner's own supply and temperature.

## Codes

| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | March C- | run time |
|---|---|---|---|---|---|---|---|
| tt | typ | 1.0 | 4 | 108.838 mV | 108.838 mV | 1280 of 1280 | 64.6 min |
| ss | wcs | 1.1 | 4 | 109.802 mV | 120.581 mV | 1280 of 1280 | 61.5 min |
| ff | bcs | 0.9 | 4 | 119.539 mV | 110.113 mV | 1280 of 1280 | 65.2 min |
| sf | typ | 1.0 | 4 | 93.725 mV | 93.725 mV | 1280 of 1280 | 62.9 min |
| fs | typ | 1.0 | 4 | 111.396 mV | 111.396 mV | 1280 of 1280 | 64.8 min |

## Steps

Every run of every corner, in the order run. Splits are in mV, times in ns, run times in s on one core. A failed run has no split, and its cause is given.

### tt

Split at code 4 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 129.441 | 129.441 |
| 1.32 V | -40 C | 165.634 | 165.634 |
| 1.08 V | 125 C | 108.838 | 108.838 |
| 1.32 V | 125 C | 147.484 | 147.484 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -4.29 | 1.77932 | 1.05795 | short | 133 |  |
| scaled | 6 | 1.08 V | 125 C | 5.281 | 1.77386 | 1.09692 | short | 140 |  |
| scaled | 5 | 1.08 V | 125 C | 35.878 | 1.80479 | 1.14776 | short | 179 |  |
| scaled | 4 | 1.08 V | 125 C | 108.838 | 1.83336 | 1.19912 | pass | 188 |  |
| scaled | 4 | 1.08 V | -40 C | 129.441 | 1.82854 | 1.24606 | pass | 197 |  |
| scaled | 4 | 1.32 V | 125 C | 147.484 | 1.2564 | 0.812474 | pass | 126 |  |
| scaled | 4 | 1.32 V | -40 C | 165.634 | 1.12562 | 0.765199 | pass | 126 |  |
| nominal | 4 | 1.08 V | -40 C | 129.441 | 1.82854 | 1.24606 | pass | 122 |  |
| nominal | 4 | 1.32 V | -40 C | 165.634 | 1.12562 | 0.765199 | pass | 159 |  |
| nominal | 4 | 1.08 V | 125 C | 108.838 | 1.83336 | 1.19912 | pass | 119 |  |
| nominal | 4 | 1.32 V | 125 C | 147.484 | 1.2564 | 0.812474 | pass | 119 |  |

March C- at code 4: 1280 of 1280 bits correct in 2268 s.

### ss

Split at code 4 in mV, with the column's wiring scaled by 1.1 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 118.87 | 131.941 |
| 1.32 V | -40 C | 135.355 | 148.312 |
| 1.08 V | 125 C | 109.802 | 120.581 |
| 1.32 V | 125 C | 137.667 | 145.645 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -5.304 | 2.27579 | 1.3424 | short | 110 |  |
| scaled | 6 | 1.08 V | 125 C | -3.994 | 2.27973 | 1.40572 | short | 122 |  |
| scaled | 5 | 1.08 V | 125 C | 33.453 | 2.3111 | 1.47677 | short | 155 |  |
| scaled | 4 | 1.08 V | 125 C | 109.802 | 2.37492 | 1.53879 | pass | 162 |  |
| scaled | 4 | 1.08 V | -40 C | 118.87 | 2.37666 | 1.58698 | pass | 216 |  |
| scaled | 4 | 1.32 V | 125 C | 137.667 | 1.54149 | 1.00625 | pass | 136 |  |
| scaled | 4 | 1.32 V | -40 C | 135.355 | 1.37606 | 0.912047 | pass | 138 |  |
| nominal | 4 | 1.08 V | -40 C | 131.941 | 2.35115 | 1.57854 | pass | 121 |  |
| nominal | 4 | 1.32 V | -40 C | 148.312 | 1.36891 | 0.907096 | pass | 148 |  |
| nominal | 4 | 1.08 V | 125 C | 120.581 | 2.34397 | 1.53265 | pass | 124 |  |
| nominal | 4 | 1.32 V | 125 C | 145.645 | 1.52072 | 1.00152 | pass | 108 |  |

March C- at code 4: 1280 of 1280 bits correct in 2152 s.

### ff

Split at code 4 in mV, with the column's wiring scaled by 0.9 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 142.911 | 145.008 |
| 1.32 V | -40 C | 164.025 | 151.578 |
| 1.08 V | 125 C | 119.539 | 110.113 |
| 1.32 V | 125 C | 141.743 | 133.482 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -1.993 | 1.39889 | 0.822087 | short | 129 |  |
| scaled | 6 | 1.08 V | 125 C | 10.701 | 1.39664 | 0.871257 | short | 132 |  |
| scaled | 5 | 1.08 V | 125 C | 48.113 | 1.41352 | 0.90388 | short | 188 |  |
| scaled | 4 | 1.08 V | 125 C | 119.539 | 1.43623 | 0.943483 | pass | 151 |  |
| scaled | 4 | 1.08 V | -40 C | 142.911 | 1.42094 | 0.966849 | pass | 176 |  |
| scaled | 4 | 1.32 V | 125 C | 141.743 | 1.0288 | 0.673084 | pass | 142 |  |
| scaled | 4 | 1.32 V | -40 C | 164.025 | 0.909311 | 0.619745 | pass | 137 |  |
| nominal | 4 | 1.08 V | -40 C | 145.008 | 1.43171 | 0.973207 | pass | 105 |  |
| nominal | 4 | 1.32 V | -40 C | 151.578 | 0.918494 | 0.622994 | pass | 147 |  |
| nominal | 4 | 1.08 V | 125 C | 110.113 | 1.45744 | 0.948601 | pass | 112 |  |
| nominal | 4 | 1.32 V | 125 C | 133.482 | 1.04431 | 0.677141 | pass | 117 |  |

March C- at code 4: 1280 of 1280 bits correct in 2374 s.

### sf

Split at code 4 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 116.653 | 116.653 |
| 1.32 V | -40 C | 128.746 | 128.746 |
| 1.08 V | 125 C | 93.725 | 93.725 |
| 1.32 V | 125 C | 127.693 | 127.693 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -4.927 | 1.75407 | 1.0347 | short | 111 |  |
| scaled | 6 | 1.08 V | 125 C | 0.652 | 1.75609 | 1.08839 | short | 109 |  |
| scaled | 5 | 1.08 V | 125 C | 39.772 | 1.77364 | 1.14128 | short | 186 |  |
| scaled | 4 | 1.08 V | 125 C | 93.725 | 1.80064 | 1.19189 | pass | 146 |  |
| scaled | 4 | 1.08 V | -40 C | 116.653 | 1.8138 | 1.21447 | pass | 229 |  |
| scaled | 4 | 1.32 V | 125 C | 127.693 | 1.24826 | 0.801469 | pass | 146 |  |
| scaled | 4 | 1.32 V | -40 C | 128.746 | 1.09894 | 0.747004 | pass | 138 |  |
| nominal | 4 | 1.08 V | -40 C | 116.653 | 1.8138 | 1.21447 | pass | 122 |  |
| nominal | 4 | 1.32 V | -40 C | 128.746 | 1.09894 | 0.747004 | pass | 161 |  |
| nominal | 4 | 1.08 V | 125 C | 93.725 | 1.80064 | 1.19189 | pass | 106 |  |
| nominal | 4 | 1.32 V | 125 C | 127.693 | 1.24826 | 0.801469 | pass | 118 |  |

March C- at code 4: 1280 of 1280 bits correct in 2204 s.

### fs

Split at code 4 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 137.4 | 137.4 |
| 1.32 V | -40 C | 153.597 | 153.597 |
| 1.08 V | 125 C | 111.396 | 111.396 |
| 1.32 V | 125 C | 151.916 | 151.916 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -3.581 | 1.81848 | 1.0748 | short | 125 |  |
| scaled | 6 | 1.08 V | 125 C | 1.998 | 1.81329 | 1.12659 | short | 130 |  |
| scaled | 5 | 1.08 V | 125 C | 47.975 | 1.82953 | 1.18312 | short | 180 |  |
| scaled | 4 | 1.08 V | 125 C | 111.396 | 1.86854 | 1.22513 | pass | 178 |  |
| scaled | 4 | 1.08 V | -40 C | 137.4 | 1.8633 | 1.24616 | pass | 205 |  |
| scaled | 4 | 1.32 V | 125 C | 151.916 | 1.27683 | 0.841617 | pass | 131 |  |
| scaled | 4 | 1.32 V | -40 C | 153.597 | 1.14956 | 0.757835 | pass | 137 |  |
| nominal | 4 | 1.08 V | -40 C | 137.4 | 1.8633 | 1.24616 | pass | 123 |  |
| nominal | 4 | 1.32 V | -40 C | 153.597 | 1.14956 | 0.757835 | pass | 163 |  |
| nominal | 4 | 1.08 V | 125 C | 111.396 | 1.86854 | 1.22513 | pass | 112 |  |
| nominal | 4 | 1.32 V | 125 C | 151.916 | 1.27683 | 0.841617 | pass | 122 |  |

March C- at code 4: 1280 of 1280 bits correct in 2284 s.
