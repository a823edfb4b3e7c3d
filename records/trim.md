# Sense-timing trim

`make trim` of 2026-12-25 ran, at each process corner and on one core a corner:

```
signoff sim scripts/trim.toml trim --corner tt,ss,ff,sf,fs -j 5 --out build/trim_run
```

For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design review M5). It then steps TRIM from 7 down on the read_path deck with the scaled wiring, at 1.08 and 1.32 V and -40 and 125 C, and keeps the first code whose split_mv is 90 mV or more at all four. A code is left at its first failing end, and the low supply at 125 C, the thinnest end, runs first. At the chosen code the four ends run again with the nominal wiring, and March C- on the whole macro (benches/march.sp, scaled wiring) confirms the code at the corner's own supply and temperature.

## Codes

| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | March C- | run time |
|---|---|---|---|---|---|---|---|
| tt | typ | 1.0 | 3 | 195.342 mV | 195.342 mV | 1280 of 1280 | 74.8 min |
| ss | wcs | 1.1 | 3 | 168.413 mV | 182.515 mV | 1280 of 1280 | 72.5 min |
| ff | bcs | 0.9 | 4 | 107.607 mV | 94.309 mV | 1280 of 1280 | 71.2 min |
| sf | typ | 1.0 | 3 | 175.4 mV | 175.4 mV | 1280 of 1280 | 73.8 min |
| fs | typ | 1.0 | 4 | 91.163 mV | 91.163 mV | 1280 of 1280 | 72.0 min |

## Steps

Every run of every corner, in the order run. Splits are in mV, times in ns, run times in s on one core. A failed run has no split, and its cause is given.

### tt

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 201.287 | 201.287 |
| 1.32 V | -40 C | 263.781 | 263.781 |
| 1.08 V | 125 C | 195.342 | 195.342 |
| 1.32 V | 125 C | 255.706 | 255.706 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -5.905 | 1.78578 | 1.01818 | short | 214 |  |
| scaled | 6 | 1.08 V | 125 C | -6.077 | 1.75397 | 1.0658 | short | 210 |  |
| scaled | 5 | 1.08 V | 125 C | 10.782 | 1.76037 | 1.11162 | short | 201 |  |
| scaled | 4 | 1.08 V | 125 C | 89.556 | 1.79049 | 1.15844 | short | 189 |  |
| scaled | 3 | 1.08 V | 125 C | 195.342 | 1.83393 | 1.20691 | pass | 194 |  |
| scaled | 3 | 1.08 V | -40 C | 201.287 | 1.82399 | 1.23434 | pass | 200 |  |
| scaled | 3 | 1.32 V | 125 C | 255.706 | 1.27098 | 0.836302 | pass | 215 |  |
| scaled | 3 | 1.32 V | -40 C | 263.781 | 1.13648 | 0.770188 | pass | 205 |  |
| nominal | 3 | 1.08 V | -40 C | 201.287 | 1.82399 | 1.23434 | pass | 204 |  |
| nominal | 3 | 1.32 V | -40 C | 263.781 | 1.13648 | 0.770188 | pass | 200 |  |
| nominal | 3 | 1.08 V | 125 C | 195.342 | 1.83393 | 1.20691 | pass | 181 |  |
| nominal | 3 | 1.32 V | 125 C | 255.706 | 1.27098 | 0.836302 | pass | 203 |  |

March C- at code 3: 1280 of 1280 bits correct in 2072 s.

### ss

Split at code 3 in mV, with the column's wiring scaled by 1.1 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 169.909 | 185.291 |
| 1.32 V | -40 C | 231.332 | 254.063 |
| 1.08 V | 125 C | 168.413 | 182.515 |
| 1.32 V | 125 C | 233.327 | 252.254 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -6.672 | 2.28398 | 1.29668 | short | 201 |  |
| scaled | 6 | 1.08 V | 125 C | -6.983 | 2.24507 | 1.35715 | short | 194 |  |
| scaled | 5 | 1.08 V | 125 C | 1.369 | 2.25489 | 1.41548 | short | 180 |  |
| scaled | 4 | 1.08 V | 125 C | 66.534 | 2.29522 | 1.47472 | short | 174 |  |
| scaled | 3 | 1.08 V | 125 C | 168.413 | 2.35141 | 1.53666 | pass | 184 |  |
| scaled | 3 | 1.08 V | -40 C | 169.909 | 2.33194 | 1.56373 | pass | 191 |  |
| scaled | 3 | 1.32 V | 125 C | 233.327 | 1.55326 | 1.01632 | pass | 201 |  |
| scaled | 3 | 1.32 V | -40 C | 231.332 | 1.37401 | 0.920457 | pass | 226 |  |
| nominal | 3 | 1.08 V | -40 C | 185.291 | 2.30893 | 1.55741 | pass | 190 |  |
| nominal | 3 | 1.32 V | -40 C | 254.063 | 1.36041 | 0.916257 | pass | 200 |  |
| nominal | 3 | 1.08 V | 125 C | 182.515 | 2.32729 | 1.52956 | pass | 183 |  |
| nominal | 3 | 1.32 V | 125 C | 252.254 | 1.53735 | 1.01117 | pass | 205 |  |

March C- at code 3: 1280 of 1280 bits correct in 2018 s.

### ff

Split at code 4 in mV, with the column's wiring scaled by 0.9 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 107.607 | 94.309 |
| 1.32 V | -40 C | 153.264 | 134.806 |
| 1.08 V | 125 C | 109.647 | 98.116 |
| 1.32 V | 125 C | 145.806 | 134.782 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -4.442 | 1.40932 | 0.804759 | short | 192 |  |
| scaled | 6 | 1.08 V | 125 C | -4.066 | 1.3833 | 0.842248 | short | 200 |  |
| scaled | 5 | 1.08 V | 125 C | 22.067 | 1.38726 | 0.878528 | short | 185 |  |
| scaled | 4 | 1.08 V | 125 C | 109.647 | 1.40961 | 0.915482 | pass | 169 |  |
| scaled | 4 | 1.08 V | -40 C | 107.607 | 1.37273 | 0.926715 | pass | 197 |  |
| scaled | 4 | 1.32 V | 125 C | 145.806 | 1.01862 | 0.659347 | pass | 190 |  |
| scaled | 4 | 1.32 V | -40 C | 153.264 | 0.899451 | 0.605694 | pass | 196 |  |
| nominal | 4 | 1.08 V | -40 C | 94.309 | 1.38662 | 0.93053 | pass | 217 |  |
| nominal | 4 | 1.32 V | -40 C | 134.806 | 0.908456 | 0.608384 | pass | 199 |  |
| nominal | 4 | 1.08 V | 125 C | 98.116 | 1.42506 | 0.919886 | pass | 172 |  |
| nominal | 4 | 1.32 V | 125 C | 134.782 | 1.0297 | 0.662706 | pass | 194 |  |

March C- at code 4: 1280 of 1280 bits correct in 2164 s.

### sf

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 184.371 | 184.371 |
| 1.32 V | -40 C | 241.293 | 241.293 |
| 1.08 V | 125 C | 175.4 | 175.4 |
| 1.32 V | 125 C | 232.791 | 232.791 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -6.229 | 1.75297 | 0.998381 | short | 211 |  |
| scaled | 6 | 1.08 V | 125 C | -6.557 | 1.72564 | 1.04577 | short | 194 |  |
| scaled | 5 | 1.08 V | 125 C | 6.63 | 1.73389 | 1.09114 | short | 189 |  |
| scaled | 4 | 1.08 V | 125 C | 77.81 | 1.76346 | 1.13743 | short | 192 |  |
| scaled | 3 | 1.08 V | 125 C | 175.4 | 1.80637 | 1.18512 | pass | 203 |  |
| scaled | 3 | 1.08 V | -40 C | 184.371 | 1.7939 | 1.21406 | pass | 202 |  |
| scaled | 3 | 1.32 V | 125 C | 232.791 | 1.24926 | 0.820299 | pass | 193 |  |
| scaled | 3 | 1.32 V | -40 C | 241.293 | 1.11656 | 0.754713 | pass | 210 |  |
| nominal | 3 | 1.08 V | -40 C | 184.371 | 1.7939 | 1.21406 | pass | 209 |  |
| nominal | 3 | 1.32 V | -40 C | 241.293 | 1.11656 | 0.754713 | pass | 198 |  |
| nominal | 3 | 1.08 V | 125 C | 175.4 | 1.80637 | 1.18512 | pass | 187 |  |
| nominal | 3 | 1.32 V | 125 C | 232.791 | 1.24926 | 0.820299 | pass | 187 |  |

March C- at code 3: 1280 of 1280 bits correct in 2052 s.

### fs

Split at code 4 in mV, with the column's wiring scaled by 1.0 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 91.163 | 91.163 |
| 1.32 V | -40 C | 137.358 | 137.358 |
| 1.08 V | 125 C | 105.014 | 105.014 |
| 1.32 V | 125 C | 144.382 | 144.382 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -5.314 | 1.82479 | 1.04395 | short | 210 |  |
| scaled | 6 | 1.08 V | 125 C | -5.196 | 1.78931 | 1.09189 | short | 207 |  |
| scaled | 5 | 1.08 V | 125 C | 17.777 | 1.79431 | 1.13894 | short | 188 |  |
| scaled | 4 | 1.08 V | 125 C | 105.014 | 1.82462 | 1.18639 | pass | 185 |  |
| scaled | 4 | 1.08 V | -40 C | 91.163 | 1.80471 | 1.2026 | pass | 204 |  |
| scaled | 4 | 1.32 V | 125 C | 144.382 | 1.26008 | 0.81958 | pass | 190 |  |
| scaled | 4 | 1.32 V | -40 C | 137.358 | 1.11913 | 0.747441 | pass | 218 |  |
| nominal | 4 | 1.08 V | -40 C | 91.163 | 1.80471 | 1.2026 | pass | 207 |  |
| nominal | 4 | 1.32 V | -40 C | 137.358 | 1.11913 | 0.747441 | pass | 206 |  |
| nominal | 4 | 1.08 V | 125 C | 105.014 | 1.82462 | 1.18639 | pass | 195 |  |
| nominal | 4 | 1.32 V | 125 C | 144.382 | 1.26008 | 0.81958 | pass | 189 |  |

March C- at code 4: 1280 of 1280 bits correct in 2119 s.
