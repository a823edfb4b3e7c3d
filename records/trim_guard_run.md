# Sense-timing trim

`make trim` of 2026-12-26 ran, at each process corner and on one core a corner unless the seeds ran several at a time:

```
signoff sim scripts/trim.toml trim --corner tt,ss,ff,sf,fs -j 5 --out build/trim_run
```

and then, at each corner's recorded code and its thinnest end (supply V and temperature T):

```
signoff sim signoff/clinch.toml sa_offset --samples 40 -j 8 --corner CORNER --at vdd=V --at temp=T --out build/trim_run/offset/CORNER
```

For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design review M5). It then steps TRIM from 7 down on the read_path deck, whose step is within 1 mV and 1 ps of a converged one (records/read_convergence.md), at 1.08 and 1.32 V and -40 and 125 C. The first code whose split_mv is 90 mV or more at all four ends, with both the scaled wiring and the nominal one that signoff simulates, is the candidate. At a factor of 1.0 the two are one netlist, so each end runs once. A code is left at its first failing run: the low supply runs first, each end in the thinner wiring first, so the failing run of the next faster code is its lowest.

At the candidate's thinnest end (the end and wiring with the smallest split), read_path runs again with seeds 1 to 10 of the kit's mismatch models, the same seeds at every corner. The code is recorded when every read of the 10 seeds is correct and the worst split is 90 mV or more. Otherwise the next slower code runs its four ends and its seeds again. A run that cannot finish (no figure, timestep too small, no operating point, an ngspice error or a crash) stops its corner with an error and never counts as a failing code. March C- on the whole macro (benches/march.sp) confirms the recorded code at its thinnest end, and sa_offset gives the sense amplifier's abs(mean) + 6 sigma over 40 samples at the same supply and temperature.

## Codes

| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | thinnest end | worst of 10 seeds | sense amplifier, abs(mean) + 6 sigma | next faster code, its failing run | March C- at the thinnest end | run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typ | 1.0 | stopped | | | | | | | not run | 96.0 min |
| ss | wcs | 1.1 | stopped | | | | | | | not run | 91.6 min |
| ff | bcs | 0.9 | stopped | | | | | | | not run | 64.0 min |
| sf | typ | 1.0 | 3 | 244.312 mV | 244.312 mV | 1.08 V, -40 C, nominal wiring | 179.856 mV (seed 4) | 54.2 mV | 4: 89.904 mV at 1.08 V, -40 C, nominal wiring, seed 4, short | 1280 of 1280 | 164.2 min |
| fs | typ | 1.0 | stopped | | | | | | | not run | 52.4 min |

Failures of this run:

- tt: stopped, seed 5 of code 3 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.33657e-09  timestep = 1.25e-22: trouble with node "clk"
- ss: stopped, seed 3 of code 4 at 1.08 V, -40 C, scaled wiring could not finish: no operating point: Error: Transient op failed  timestep too small
- ff: stopped, seed 1 of code 4 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 8.905e-10  timestep = 1.25e-22: trouble with node "xbclk.net1"
- fs: stopped, seed 1 of code 4 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.1663e-09  timestep = 1.25e-22: trouble with node "clk"

## Steps

Every run of every corner, in the order run (seeds that ran at the same time in the order they ended). Splits are in mV, times in ns, run times in s on one core. A run with a wrong read or one that could not finish has no split, and its cause is given.

### tt

| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | none | 1.08 V | 125 C | -6.48 | 2.01795 | 1.28135 | short | 366 |  |
| nominal | 6 | none | 1.08 V | 125 C | 7.828 | 1.98034 | 1.32836 | short | 331 |  |
| nominal | 5 | none | 1.08 V | 125 C | 75.095 | 1.9922 | 1.37565 | short | 376 |  |
| nominal | 4 | none | 1.08 V | 125 C | 175.085 | 2.0256 | 1.42287 | pass | 387 |  |
| nominal | 4 | none | 1.08 V | -40 C | 150.117 | 1.99909 | 1.44427 | pass | 406 |  |
| nominal | 4 | none | 1.32 V | 125 C | 225.356 | 1.40818 | 0.985869 | pass | 341 |  |
| nominal | 4 | none | 1.32 V | -40 C | 215.464 | 1.25347 | 0.904883 | pass | 326 |  |
| nominal | 4 | 1 | 1.08 V | -40 C | 150.686 | 2.03227 | 1.47142 | pass | 487 |  |
| nominal | 4 | 2 | 1.08 V | -40 C | 115.8 | 2.02001 | 1.44878 | pass | 493 |  |
| nominal | 4 | 4 | 1.08 V | -40 C | 89.427 | 1.99116 | 1.41829 | short | 384 |  |
| nominal | 4 | 3 | 1.08 V | -40 C | 128.883 | 2.02253 | 1.44522 | pass | 395 |  |
| nominal | 3 | none | 1.08 V | 125 C | 273.13 | 2.07 | 1.46998 | pass | 374 |  |
| nominal | 3 | none | 1.08 V | -40 C | 256.536 | 2.04371 | 1.49145 | pass | 371 |  |
| nominal | 3 | none | 1.32 V | 125 C | 345.016 | 1.43934 | 1.01885 | pass | 295 |  |
| nominal | 3 | none | 1.32 V | -40 C | 344.354 | 1.28248 | 0.934781 | pass | 321 |  |
| nominal | 3 | 1 | 1.08 V | -40 C | 240.302 | 2.0732 | 1.51457 | pass | 401 |  |
| nominal | 3 | 2 | 1.08 V | -40 C | 223.243 | 2.06603 | 1.49783 | pass | 603 |  |
| nominal | 3 | 3 | 1.08 V | -40 C | 225.146 | 2.06723 | 1.49201 | pass | 395 |  |
| nominal | 3 | 5 | 1.08 V | -40 C |  |  |  | error | 76 | timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.33657e-09  timestep = 1.25e-22: trouble with node "clk" |
| nominal | 3 | 4 | 1.08 V | -40 C | 189.052 | 2.03744 | 1.46748 | pass | 383 |  |

This corner stopped: seed 5 of code 3 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.33657e-09  timestep = 1.25e-22: trouble with node "clk". The run's deck and log are in runs/nominal_code3_1.08V_-40C_seed5/ of the corner's folder.

### ss

| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|---|
| scaled | 7 | none | 1.08 V | 125 C | -7.02 | 2.5654 | 1.63384 | short | 435 |  |
| scaled | 6 | none | 1.08 V | 125 C | 2.802 | 2.52604 | 1.69314 | short | 392 |  |
| scaled | 5 | none | 1.08 V | 125 C | 62.578 | 2.54271 | 1.75274 | short | 439 |  |
| scaled | 4 | none | 1.08 V | 125 C | 156.811 | 2.58578 | 1.81237 | pass | 466 |  |
| nominal | 4 | none | 1.08 V | 125 C | 172.222 | 2.56658 | 1.80819 | pass | 458 |  |
| scaled | 4 | none | 1.08 V | -40 C | 122.334 | 2.54835 | 1.83143 | pass | 547 |  |
| nominal | 4 | none | 1.08 V | -40 C | 136.035 | 2.53193 | 1.82768 | pass | 511 |  |
| scaled | 4 | none | 1.32 V | 125 C | 220.651 | 1.71526 | 1.20073 | pass | 310 |  |
| nominal | 4 | none | 1.32 V | 125 C | 239.601 | 1.70252 | 1.19789 | pass | 329 |  |
| scaled | 4 | none | 1.32 V | -40 C | 198.064 | 1.51127 | 1.08506 | pass | 323 |  |
| nominal | 4 | none | 1.32 V | -40 C | 217.75 | 1.50125 | 1.08259 | pass | 337 |  |
| scaled | 4 | 1 | 1.08 V | -40 C | 121.079 | 2.59366 | 1.86985 | pass | 664 |  |
| scaled | 4 | 2 | 1.08 V | -40 C | 88.247 | 2.57708 | 1.83743 | short | 710 |  |
| scaled | 4 | 3 | 1.08 V | -40 C |  |  |  | error | 284 | no operating point: Error: Transient op failed  timestep too small |

This corner stopped: seed 3 of code 4 at 1.08 V, -40 C, scaled wiring could not finish: no operating point: Error: Transient op failed  timestep too small. The run's deck and log are in runs/scaled_code4_1.08V_-40C_seed3/ of the corner's folder.

### ff

| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | none | 1.08 V | 125 C | -6.171 | 1.62593 | 1.01413 | short | 324 |  |
| nominal | 6 | none | 1.08 V | 125 C | 9.554 | 1.58543 | 1.05186 | short | 277 |  |
| nominal | 5 | none | 1.08 V | 125 C | 76.503 | 1.59035 | 1.0898 | short | 293 |  |
| nominal | 4 | none | 1.08 V | 125 C | 173.032 | 1.61381 | 1.12771 | pass | 332 |  |
| scaled | 4 | none | 1.08 V | 125 C | 188.4 | 1.60116 | 1.12499 | pass | 348 |  |
| nominal | 4 | none | 1.08 V | -40 C | 162.608 | 1.56365 | 1.13061 | pass | 350 |  |
| scaled | 4 | none | 1.08 V | -40 C | 179.707 | 1.55338 | 1.12792 | pass | 362 |  |
| nominal | 4 | none | 1.32 V | 125 C | 205.026 | 1.16741 | 0.810776 | pass | 319 |  |
| scaled | 4 | none | 1.32 V | 125 C | 223.19 | 1.15828 | 0.808803 | pass | 341 |  |
| nominal | 4 | none | 1.32 V | -40 C | 214.745 | 1.02849 | 0.742904 | pass | 287 |  |
| scaled | 4 | none | 1.32 V | -40 C | 234.9 | 1.02177 | 0.741091 | pass | 258 |  |
| nominal | 4 | 1 | 1.08 V | -40 C |  |  |  | error | 61 | timestep too small: doAnalyses: TRAN:  Timestep too small; time = 8.905e-10  timestep = 1.25e-22: trouble with node "xbclk.net1" |
| nominal | 4 | 2 | 1.08 V | -40 C | 131.019 | 1.57937 | 1.13417 | pass | 348 |  |

This corner stopped: seed 1 of code 4 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 8.905e-10  timestep = 1.25e-22: trouble with node "xbclk.net1". The run's deck and log are in runs/nominal_code4_1.08V_-40C_seed1/ of the corner's folder.

### sf

Split at code 3 in mV, with the column's wiring scaled by 1.0 and nominal (one netlist at this factor):

| supply | temperature | scaled | nominal |
|---|---|---|---|
| 1.08 V | -40 C | 244.312 | 244.312 |
| 1.32 V | -40 C | 332.63 | 332.63 |
| 1.08 V | 125 C | 255.441 | 255.441 |
| 1.32 V | 125 C | 328.677 | 328.677 |

Seeds at code 3, 1.08 V, -40 C, nominal wiring:

| seed | split | t_access | read |
|---|---|---|---|
| 1 | 227.612 | 2.04036 | correct |
| 2 | 211.141 | 2.03125 | correct |
| 3 | 212.535 | 2.032 | correct |
| 4 | 179.856 | 2.00273 | correct |
| 5 | 206.777 | 1.9966 | correct |
| 6 | 189.644 | 2.02062 | correct |
| 7 | 217.585 | 2.0176 | correct |
| 8 | 210.749 | 2.03499 | correct |
| 9 | 213.564 | 2.02053 | correct |
| 10 | 209.431 | 2.03213 | correct |

Every read of the 10 seeds is correct, and the worst is seed 4 with 179.856 mV. The sense amplifier's abs(mean) + 6 sigma at sf, 1.08 V, -40 C is 54.2 mV (mean 2.29 mV, sigma 8.65 mV over 40 samples).

| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | none | 1.08 V | 125 C | -6.576 | 1.97545 | 1.2559 | short | 366 |  |
| nominal | 6 | none | 1.08 V | 125 C | 7.957 | 1.94528 | 1.30288 | short | 341 |  |
| nominal | 5 | none | 1.08 V | 125 C | 74.177 | 1.9594 | 1.35006 | short | 362 |  |
| nominal | 4 | none | 1.08 V | 125 C | 167.257 | 1.99321 | 1.39719 | pass | 408 |  |
| nominal | 4 | none | 1.08 V | -40 C | 148.635 | 1.96506 | 1.41823 | pass | 412 |  |
| nominal | 4 | none | 1.32 V | 125 C | 218.365 | 1.38601 | 0.968836 | pass | 335 |  |
| nominal | 4 | none | 1.32 V | -40 C | 213.867 | 1.23297 | 0.888923 | pass | 337 |  |
| nominal | 4 | 2 | 1.08 V | -40 C | 115.25 | 1.98521 | 1.4209 | pass | 465 |  |
| nominal | 4 | 1 | 1.08 V | -40 C | 147.239 | 1.99947 | 1.445 | pass | 486 |  |
| nominal | 4 | 3 | 1.08 V | -40 C | 127.226 | 1.98743 | 1.41744 | pass | 370 |  |
| nominal | 4 | 4 | 1.08 V | -40 C | 89.904 | 1.95608 | 1.3906 | short | 401 |  |
| nominal | 4 | 5 | 1.08 V | -40 C | 124.376 | 1.95538 | 1.3963 | pass | 357 |  |
| nominal | 3 | none | 1.08 V | 125 C | 255.441 | 2.03736 | 1.44415 | pass | 365 |  |
| nominal | 3 | none | 1.08 V | -40 C | 244.312 | 2.00976 | 1.46535 | pass | 413 |  |
| nominal | 3 | none | 1.32 V | 125 C | 328.677 | 1.41709 | 1.00173 | pass | 296 |  |
| nominal | 3 | none | 1.32 V | -40 C | 332.63 | 1.2619 | 0.918533 | pass | 290 |  |
| nominal | 3 | 2 | 1.08 V | -40 C | 211.141 | 2.03125 | 1.46973 | pass | 382 |  |
| nominal | 3 | 1 | 1.08 V | -40 C | 227.612 | 2.04036 | 1.48806 | pass | 387 |  |
| nominal | 3 | 3 | 1.08 V | -40 C | 212.535 | 2.032 | 1.46413 | pass | 369 |  |
| nominal | 3 | 4 | 1.08 V | -40 C | 179.856 | 2.00273 | 1.44001 | pass | 370 |  |
| nominal | 3 | 5 | 1.08 V | -40 C | 206.777 | 1.9966 | 1.43937 | pass | 363 |  |
| nominal | 3 | 6 | 1.08 V | -40 C | 189.644 | 2.02062 | 1.47004 | pass | 393 |  |
| nominal | 3 | 7 | 1.08 V | -40 C | 217.585 | 2.0176 | 1.4613 | pass | 467 |  |
| nominal | 3 | 8 | 1.08 V | -40 C | 210.749 | 2.03499 | 1.47217 | pass | 473 |  |
| nominal | 3 | 9 | 1.08 V | -40 C | 213.564 | 2.02053 | 1.4669 | pass | 456 |  |
| nominal | 3 | 10 | 1.08 V | -40 C | 209.431 | 2.03213 | 1.47215 | pass | 450 |  |

March C- at code 3, 1.08 V, -40 C, nominal wiring: 1280 of 1280 bits correct in 2660 s.

### fs

| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 7 | none | 1.08 V | 125 C | -6.325 | 2.06536 | 1.31393 | short | 408 |  |
| nominal | 6 | none | 1.08 V | 125 C | 10.431 | 2.02352 | 1.36159 | short | 349 |  |
| nominal | 5 | none | 1.08 V | 125 C | 81.695 | 2.03445 | 1.40959 | short | 397 |  |
| nominal | 4 | none | 1.08 V | 125 C | 188.449 | 2.06837 | 1.45756 | pass | 414 |  |
| nominal | 4 | none | 1.08 V | -40 C | 156.116 | 2.03166 | 1.47086 | pass | 419 |  |
| nominal | 4 | none | 1.32 V | 125 C | 236.576 | 1.43153 | 1.0048 | pass | 338 |  |
| nominal | 4 | none | 1.32 V | -40 C | 225.166 | 1.26687 | 0.916171 | pass | 328 |  |
| nominal | 4 | 1 | 1.08 V | -40 C |  |  |  | error | 106 | timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.1663e-09  timestep = 1.25e-22: trouble with node "clk" |
| nominal | 4 | 2 | 1.08 V | -40 C | 120.21 | 2.05349 | 1.47652 | pass | 491 |  |

This corner stopped: seed 1 of code 4 at 1.08 V, -40 C, nominal wiring could not finish: timestep too small: doAnalyses: TRAN:  Timestep too small; time = 3.1663e-09  timestep = 1.25e-22: trouble with node "clk". The run's deck and log are in runs/nominal_code4_1.08V_-40C_seed1/ of the corner's folder.
