# Sense-timing trim

`make trim` of 2026-12-25 ran, at each process corner and on one core a corner:

```
signoff sim scripts/trim.toml trim --corner tt,ss,ff,sf,fs -j 5 --out build/trim_run
```

For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design review M5). It then steps TRIM from 7 down on the read_path deck, whose step is within 1 mV and 1 ps of a converged one (records/read_convergence.md), at 1.08 and 1.32 V and -40 and 125 C, and keeps the first code whose split_mv is 90 mV or more at all four ends with both the scaled wiring and the nominal one that signoff simulates. At a factor of 1.0 the two are one netlist, so each end runs once. A code is left at its first failing run: the low supply runs first, each end in the thinner wiring first, so the failing run of the next faster code is its lowest. March C- on the whole macro (benches/march.sp) confirms the chosen code at its thinnest end, in the wiring that is thinnest there.

This run was made with scripts/trim.tcl of commit 7846fe1, which, where the next faster code had
not run at the chosen code's thinnest end, would have run it there; no corner needed that run,
and the script no longer has it. March C- steps at tran's 100 ps bound, as macro_checker does,
so its reads carry more split than the transistors give (pending, checker_sae_timing). The codes
of before, 4 at ff and fs, were chosen on a 20 ps grid that read the split 3 to 11 mV high;
code 4 now fails at both (83.6 and 88.0 mV at 1.08 V, -40 C, nominal wiring).

## Codes

| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | thinnest end | next faster code, lowest run | March C- at the thinnest end | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | typ | 1.0 | 3 | 191.72 mV | 191.72 mV | 1.08 V, 125 C, nominal wiring | 4: 85.758 mV at 1.08 V, 125 C, nominal wiring, short | 1280 of 1280 | 76.6 min |
| ss | wcs | 1.1 | 3 | 165.741 mV | 180.262 mV | 1.08 V, 125 C, scaled wiring | 4: 64.126 mV at 1.08 V, 125 C, scaled wiring, short | 1280 of 1280 | 107.8 min |
| ff | bcs | 0.9 | 3 | 211.107 mV | 193.855 mV | 1.08 V, 125 C, nominal wiring | 4: 83.578 mV at 1.08 V, -40 C, nominal wiring, short | 1280 of 1280 | 98.5 min |
| sf | typ | 1.0 | 3 | 171.46 mV | 171.46 mV | 1.08 V, 125 C, nominal wiring | 4: 74.53 mV at 1.08 V, 125 C, nominal wiring, short | 1280 of 1280 | 77.8 min |
| fs | typ | 1.0 | 3 | 215.989 mV | 215.989 mV | 1.08 V, 125 C, nominal wiring | 4: 88.047 mV at 1.08 V, -40 C, nominal wiring, short | 1280 of 1280 | 84.2 min |

## Steps

Every run of every corner, in the order run. Splits are in mV, times in ns, run times in s on one core. A failed run has no split, and its cause is given.

### tt

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal (one netlist at this factor):

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 196.794 | 196.794 |
| 1.32 V | -40 C | 250.295 | 250.295 |
| 1.08 V | 125 C | 191.72 | 191.72 |
| 1.32 V | 125 C | 245.275 | 245.275 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | 1.08 V | 125 C | -5.935 | 1.7869 | 1.01755 | short | 322 |  |
| nominal | 6 | 1.08 V | 125 C | -6.214 | 1.7544 | 1.0648 | short | 360 |  |
| nominal | 5 | 1.08 V | 125 C | 9.255 | 1.76012 | 1.11039 | short | 379 |  |
| nominal | 4 | 1.08 V | 125 C | 85.758 | 1.78929 | 1.15654 | short | 354 |  |
| nominal | 3 | 1.08 V | 125 C | 191.72 | 1.83246 | 1.20491 | pass | 361 |  |
| nominal | 3 | 1.08 V | -40 C | 196.794 | 1.8224 | 1.23207 | pass | 354 |  |
| nominal | 3 | 1.32 V | 125 C | 245.275 | 1.26771 | 0.833049 | pass | 268 |  |
| nominal | 3 | 1.32 V | -40 C | 250.295 | 1.13347 | 0.765933 | pass | 251 |  |

March C- at code 3, 1.08 V, 125 C, nominal wiring: 1280 of 1280 bits correct in 1948 s.

### ss

Split at code 3 in mV, with the column's wiring scaled by 1.1 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 168.832 | 184.856 |
| 1.32 V | -40 C | 220.341 | 240.403 |
| 1.08 V | 125 C | 165.741 | 180.262 |
| 1.32 V | 125 C | 221.247 | 239.445 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | 1.08 V | 125 C | -6.682 | 2.28506 | 1.29628 | short | 368 |  |
| scaled | 6 | 1.08 V | 125 C | -6.99 | 2.24552 | 1.35632 | short | 402 |  |
| scaled | 5 | 1.08 V | 125 C | 0.562 | 2.25474 | 1.41422 | short | 410 |  |
| scaled | 4 | 1.08 V | 125 C | 64.126 | 2.29456 | 1.47308 | short | 401 |  |
| scaled | 3 | 1.08 V | 125 C | 165.741 | 2.3503 | 1.53463 | pass | 419 |  |
| nominal | 3 | 1.08 V | 125 C | 180.262 | 2.32616 | 1.52749 | pass | 373 |  |
| scaled | 3 | 1.08 V | -40 C | 168.832 | 2.33233 | 1.5628 | pass | 385 |  |
| nominal | 3 | 1.08 V | -40 C | 184.856 | 2.30898 | 1.55643 | pass | 385 |  |
| scaled | 3 | 1.32 V | 125 C | 221.247 | 1.54896 | 1.01283 | pass | 317 |  |
| nominal | 3 | 1.32 V | 125 C | 239.445 | 1.53309 | 1.00761 | pass | 320 |  |
| scaled | 3 | 1.32 V | -40 C | 220.341 | 1.37004 | 0.917293 | pass | 297 |  |
| nominal | 3 | 1.32 V | -40 C | 240.403 | 1.35627 | 0.913134 | pass | 301 |  |

March C- at code 3, 1.08 V, 125 C, scaled wiring: 1280 of 1280 bits correct in 2087 s.

### ff

Split at code 3 in mV, with the column's wiring scaled by 0.9 and nominal:

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 222.162 | 200.201 |
| 1.32 V | -40 C | 282.164 | 256.639 |
| 1.08 V | 125 C | 211.107 | 193.855 |
| 1.32 V | 125 C | 255.942 | 236.26 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | 1.08 V | 125 C | -4.687 | 1.42868 | 0.808496 | short | 254 |  |
| nominal | 6 | 1.08 V | 125 C | -4.627 | 1.40218 | 0.845828 | short | 291 |  |
| nominal | 5 | 1.08 V | 125 C | 17.141 | 1.40385 | 0.88194 | short | 336 |  |
| nominal | 4 | 1.08 V | 125 C | 94.811 | 1.42392 | 0.918265 | pass | 302 |  |
| scaled | 4 | 1.08 V | 125 C | 106.023 | 1.40843 | 0.913916 | pass | 289 |  |
| nominal | 4 | 1.08 V | -40 C | 83.578 | 1.38619 | 0.925657 | short | 321 |  |
| nominal | 3 | 1.08 V | 125 C | 193.855 | 1.45562 | 0.956311 | pass | 280 |  |
| scaled | 3 | 1.08 V | 125 C | 211.107 | 1.44137 | 0.951965 | pass | 257 |  |
| nominal | 3 | 1.08 V | -40 C | 200.201 | 1.42128 | 0.964028 | pass | 284 |  |
| scaled | 3 | 1.08 V | -40 C | 222.162 | 1.40778 | 0.960065 | pass | 305 |  |
| nominal | 3 | 1.32 V | 125 C | 236.26 | 1.04936 | 0.687097 | pass | 233 |  |
| scaled | 3 | 1.32 V | 125 C | 255.942 | 1.03916 | 0.683697 | pass | 242 |  |
| nominal | 3 | 1.32 V | -40 C | 256.639 | 0.928694 | 0.630028 | pass | 230 |  |
| scaled | 3 | 1.32 V | -40 C | 282.164 | 0.919807 | 0.627162 | pass | 246 |  |

March C- at code 3, 1.08 V, 125 C, nominal wiring: 1280 of 1280 bits correct in 2042 s.

### sf

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal (one netlist at this factor):

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 181.262 | 181.262 |
| 1.32 V | -40 C | 230.288 | 230.288 |
| 1.08 V | 125 C | 171.46 | 171.46 |
| 1.32 V | 125 C | 224.968 | 224.968 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | 1.08 V | 125 C | -6.269 | 1.75397 | 0.99771 | short | 316 |  |
| nominal | 6 | 1.08 V | 125 C | -6.579 | 1.72598 | 1.04483 | short | 334 |  |
| nominal | 5 | 1.08 V | 125 C | 5.263 | 1.73349 | 1.08997 | short | 375 |  |
| nominal | 4 | 1.08 V | 125 C | 74.53 | 1.76243 | 1.13558 | short | 368 |  |
| nominal | 3 | 1.08 V | 125 C | 171.46 | 1.80451 | 1.18298 | pass | 360 |  |
| nominal | 3 | 1.08 V | -40 C | 181.262 | 1.79261 | 1.21218 | pass | 376 |  |
| nominal | 3 | 1.32 V | 125 C | 224.968 | 1.24706 | 0.816252 | pass | 245 |  |
| nominal | 3 | 1.32 V | -40 C | 230.288 | 1.11362 | 0.751117 | pass | 245 |  |

March C- at code 3, 1.08 V, 125 C, nominal wiring: 1280 of 1280 bits correct in 2048 s.

### fs

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal (one netlist at this factor):

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 218.361 | 218.361 |
| 1.32 V | -40 C | 276.674 | 276.674 |
| 1.08 V | 125 C | 215.989 | 215.989 |
| 1.32 V | 125 C | 263.089 | 263.089 |

| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | 1.08 V | 125 C | -5.355 | 1.82615 | 1.04342 | short | 327 |  |
| nominal | 6 | 1.08 V | 125 C | -5.451 | 1.78973 | 1.09116 | short | 369 |  |
| nominal | 5 | 1.08 V | 125 C | 16.121 | 1.79407 | 1.13763 | short | 394 |  |
| nominal | 4 | 1.08 V | 125 C | 101.903 | 1.82379 | 1.1848 | pass | 370 |  |
| nominal | 4 | 1.08 V | -40 C | 88.047 | 1.80294 | 1.20111 | short | 377 |  |
| nominal | 3 | 1.08 V | 125 C | 215.989 | 1.86828 | 1.23441 | pass | 349 |  |
| nominal | 3 | 1.08 V | -40 C | 218.361 | 1.84901 | 1.25147 | pass | 341 |  |
| nominal | 3 | 1.32 V | 125 C | 263.089 | 1.28802 | 0.850966 | pass | 290 |  |
| nominal | 3 | 1.32 V | -40 C | 276.674 | 1.14497 | 0.776291 | pass | 251 |  |

March C- at code 3, 1.08 V, 125 C, nominal wiring: 1280 of 1280 bits correct in 1985 s.
