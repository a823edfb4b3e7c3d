# read_path's time step: convergence and cost

read_path bounds its time step in each timed read (clock edges at 35 and 45 ns) with three sine
sources across 1 pF capacitors, written by scripts/gen_read_grid.tcl into benches/read_grid.sp.
A sine acts through ngspice's truncation-error control and sets no breakpoints, so gear keeps
order two. Each source runs over whole periods from its start, and two of them are gated by the
circuit, so the fine step ends where the figures stop needing it at every corner, trim code and
mismatch sample.

| source | frequency | from | until | median step |
|---|---|---|---|---|
| early | 40 GHz | the clock edge | 0.5 ns after it | 2.2 ps |
| fine | 70 GHz | 0.5 ns after the edge | SAE passes 0.7 of the supply (gate from 0.5), at most 4 ns after the edge | 1.24 ps |
| coarse | 25 GHz | the clock edge | the 16 Q pins' distances from their new rail add up to less than 0.1 of the supply (gate from 0.3), at most 4 ns after the edge | 3.4 ps |

The split is read at SAE and follows the time from the word line's rise to SAE, at about 2 mV/ps
at ff, so the delay line and the word-line path need the fine step up to SAE. The first 0.5 ns
moves the clock and access paths that both share. A 20 GHz step there moved the word line and
SAE alike by 0.6 ps and the split by 0.03 mV (S1 below), and 40 GHz holds the times there. The
coarse source carries the sense amplifiers, latches and pins to the last Q. Without it t_access
came 10.9 ps late (G70n). Outside the reads tran's 100 ps bound holds.

A sine bounds the step only while the step is already below its period. Each source starts at the
clock's PULSE corner, a breakpoint, or inside another source's span where the step is a few ps,
and no gate opens after the step has grown. The Q gate assumes the bench's data, in which every Q falls in the read at 35 ns
and rises in the read at 45 ns. A read in which a Q never settles keeps the coarse step to 4 ns,
which costs time and changes no figure.

## Runs

Runs of 2026-12-25 on the 8-core machine, each ngspice on one thread and four at a time, while
other work shared the machine. Walls are therefore upper bounds, while time points and Newton
iterations do not depend on the load and are the measure of cost. The base folders:

    signoff sim signoff/clinch.toml read_path --corner ff --at vdd=1.08 --at temp=-40 -j 1 --out /work/runs/h1/base_ff
    signoff sim signoff/clinch.toml read_path --corner fs --at vdd=1.08 --at temp=-40 -j 1 --out /work/runs/h1/base_fs
    signoff sim signoff/clinch.toml read_path --corner ss --at vdd=1.08 --at temp=125 -j 1 --out /work/runs/h1/base_ss

Every other run is `tclsh scripts/run_variant.tcl FOLDER OUT EDIT...` on one of these folders
(spec/read_path/CORNER). Three of its features came with these runs: grid corners written to
0.1 ps (at 1 ps a 2.5 ps grid came out uneven), `line=TEXT`, which adds a netlist line after the
deck's last .option, and `wires=F`, which scales the extracted column's Cw capacitors as make
trim does (trim::scale_wires). The cases and their edits:

| case | folder | edits |
|---|---|---|
| ff, 1.08 V, -40 C, code 4 | base_ff | |
| ff, 1.08 V, -40 C, code 3 | base_ff | `sub=.param trim_use = {trim_code}=>.param trim_use = 3` |
| ff, 1.08 V, -40 C, code 4, wiring x0.9 (the trim's deck) | base_ff | `wires=0.9` |
| fs, 1.08 V, -40 C, code 4 | base_fs | |
| fs, 1.08 V, -40 C, code 3 | base_fs | `sub=.param trim_use = {trim_code}=>.param trim_use = 3` |
| ss, 1.08 V, 125 C, code 3 (the access corner) | base_ss | |

A grid of S ps is `nogrid grid=34.9:37.6:S grid=44.9:47.6:S`, and at 20 ps it is the deck in
CI before this change. A sine deck is `nogrid` and one `line=` edit for each line of the sources,
in the generator's text. The half-step variant of a sine deck doubles every frequency.

## Convergence of the grid

| case | grid | split_mv | t_sae_ns | t_access_ns | accepted | rejected | Newton iterations | wall, s |
|---|---|---|---|---|---|---|---|---|
| ff, code 4 | 20 ps | 94.453 | 0.93053 | 1.38661 | 1833 | 63 | 6012 | 235 |
| | 10 ps | 84.840 | 0.925873 | 1.38600 | 3074 | 63 | 9142 | 322 |
| | 5 ps | 83.659 | 0.925359 | 1.38564 | 5402 | 63 | 14995 | 478 |
| | 2.5 ps | 83.233 | 0.925272 | 1.38561 | 10254 | 63 | 26848 | 898 |
| ff, code 3 | 20 ps | 201.738 | 0.970022 | 1.42186 | 1837 | 67 | 6255 | 228 |
| | 10 ps | 201.201 | 0.964228 | 1.42114 | 3078 | 67 | 9414 | 323 |
| | 5 ps | 199.912 | 0.963692 | 1.42071 | 5406 | 67 | 15285 | 522 |
| | 2.5 ps | 199.505 | 0.963581 | 1.42065 | 10258 | 67 | 27189 | 881 |
| ff, code 4, wiring x0.9 | 20 ps | 107.793 | 0.926715 | 1.37270 | 1832 | 62 | 5985 | 253 |
| | 10 ps | 100.030 | 0.921946 | 1.37211 | 3073 | 62 | 9128 | 314 |
| | 5 ps | 98.789 | 0.921443 | 1.37175 | 5401 | 62 | 14984 | 566 |
| | 2.5 ps | 98.339 | 0.921352 | 1.37171 | 10253 | 62 | 26839 | 879 |
| fs, code 4 | 20 ps | 91.163 | 1.20260 | 1.80455 | 1808 | 47 | 6164 | 231 |
| | 10 ps | 88.571 | 1.20124 | 1.80283 | 3049 | 47 | 9456 | 329 |
| | 5 ps | 87.910 | 1.20090 | 1.80253 | 5377 | 47 | 15589 | 539 |
| | 2.5 ps | 87.769 | 1.20086 | 1.80253 | 10229 | 47 | 27767 | 880 |
| fs, code 3 | 20 ps | 223.123 | 1.25381 | 1.85064 | 1806 | 41 | 6191 | 245 |
| | 10 ps | 219.129 | 1.25162 | 1.84891 | 3047 | 41 | 9508 | 329 |
| | 5 ps | 218.135 | 1.25125 | 1.84858 | 5375 | 41 | 15687 | 593 |
| | 2.5 ps | 217.989 | 1.25118 | 1.84856 | 10227 | 41 | 27923 | 921 |
| ss, 125 C, code 3 | 20 ps | 182.425 | 1.52956 | 2.32719 | 1793 | 28 | 6071 | 196 |
| | 10 ps | 180.516 | 1.52750 | 2.32584 | 3033 | 29 | 9508 | 311 |
| | 5 ps | 180.173 | 1.52723 | 2.32571 | 5360 | 28 | 15924 | 491 |
| | 2.5 ps | 180.058 | 1.52720 | 2.32572 | 10213 | 28 | 28409 | 909 |

The 5 ps grid is converged at every case, as halving it moves the split by 0.45 mV at most and
the times by 0.11 ps at most. The 10 ps grid is converged at fs (the split moves 0.66 mV at code 4
and 0.99 mV at code 3) and at ss (0.34 mV), but not at ff, where halving it moves the split by
1.18 mV at code 4, 1.29 mV at code 3 and 1.24 mV with the scaled wiring. At ff, code 3 the
20 ps grid is within 0.54 mV of the 10 ps one, yet its SAE is 6.4 ps late and its split 2.2 mV
from the converged figure. The 2.5 ps figures are the converged ones below.

## Candidates against the converged figures

Each cell gives the figure and, in parentheses, its difference from the 2.5 ps grid (mV, ps).
"Gated by SAE" is the fine source's gate and "gated by Q" the coarse source's. Spans are in
ns after the clock edge.

| deck | case | split_mv | t_sae_ns | t_access_ns | accepted | rejected | iterations | wall, s | taken |
|---|---|---|---|---|---|---|---|---|---|
| A50: 50 GHz to 1.8, 25 GHz to 2.6 | ff, code 4 | 84.375 (+1.14) | 0.925824 (+0.55) | 1.38620 (+0.59) | 2864 | 671 | 10560 | 388 | no: split |
| A50 | fs, code 4 | 88.214 (+0.44) | 1.20129 (+0.43) | 1.80309 (+0.56) | 2809 | 645 | 10775 | 394 | |
| A50e1: A50 with 50 GHz to 1.0 only | ff, code 4 | 84.573 (+1.34) | 0.925954 (+0.68) | 1.38640 (+0.79) | 2467 | 570 | 9164 | 356 | no |
| A70: 70 GHz to 1.8, 25 GHz to 2.6 | ff, code 4 | 83.667 (+0.43) | 0.925568 (+0.30) | 1.38597 (+0.36) | 3592 | 882 | 13225 | 476 | no: cost |
| A100: 100 GHz to 1.8, 50 GHz to 2.6 | ff, code 4 | 83.483 (+0.25) | 0.925433 (+0.16) | 1.38582 (+0.21) | 5049 | 1275 | 18028 | 661 | no: cost |
| G70: 70 GHz to 2.0 gated by SAE (0.5 to 0.9), 25 GHz to 2.6 | ff, code 4 | 83.667 (+0.43) | 0.925568 (+0.30) | 1.38611 (+0.50) | 3155 | 774 | 11784 | 431 | no: cost |
| G70 | fs, code 4 | 87.973 (+0.20) | 1.20109 (+0.23) | 1.80315 (+0.62) | 3491 | 863 | 13398 | 454 | |
| G70n: G70 without the 25 GHz source | ff, code 4 | 83.667 (+0.43) | 0.925568 (+0.30) | 1.39649 (+10.88) | 2530 | 586 | 9913 | 358 | no: t_access |
| G70c12: G70 with two 12.5 GHz sines a quarter period apart | ff, code 4 | 83.662 (+0.43) | 0.925568 (+0.30) | 1.38634 (+0.73) | 2948 | 761 | 11240 | 393 | no |
| Q35: two 35 GHz sines a quarter period apart, gated by SAE; 25 GHz to 2.6 | ff, code 4 | 84.290 (+1.06) | 0.925941 (+0.67) | 1.38645 (+0.84) | 2472 | 687 | 9455 | 346 | no: split |
| Q50: the same at 50 GHz | ff, code 4 | 83.931 (+0.70) | 0.925621 (+0.35) | 1.38615 (+0.54) | 2958 | 876 | 11369 | 412 | no |
| G55: 55 GHz gated by SAE, 20 GHz to 2.8 | ff, code 4 | 84.136 (+0.90) | 0.925746 (+0.47) | 1.38634 (+0.73) | 2709 | 664 | 10164 | 375 | no: split |
| G60: the same at 60 GHz | ff, code 4 | 83.892 (+0.66) | 0.925660 (+0.39) | 1.38628 (+0.67) | 2839 | 683 | 10604 | 393 | no |
| G60 | ss, 125 C, code 3 | 180.321 (+0.26) | 1.52754 (+0.34) | 2.32625 (+0.53) | 3434 | 839 | 13228 | 480 | |
| Q60: 60 GHz gated by SAE (0.5 to 0.7), 20 GHz gated by Q, both to 4 | ff, code 4 | 83.892 (+0.66) | 0.925660 (+0.39) | 1.38632 (+0.71) | 2297 | 531 | 9038 | 293 | no: split at ff, code 3 |
| Q60 | ss, 125 C, code 3 | 180.321 (+0.26) | 1.52754 (+0.34) | 2.32631 (+0.59) | 3250 | 790 | 12555 | 383 | |
| R60: Q60 with 25 GHz | ff, code 4 | 83.892 (+0.66) | 0.925660 (+0.39) | 1.38624 (+0.63) | 2347 | 546 | 9241 | 355 | no |
| R60 | fs, code 4 | 87.930 (+0.16) | 1.20117 (+0.31) | 1.80297 (+0.44) | 2792 | 668 | 10953 | 408 | |
| R65: R60 at 65 GHz | ff, code 4 | 83.926 (+0.69) | 0.925611 (+0.34) | 1.38618 (+0.57) | 2465 | 599 | 9715 | 360 | no |
| S0: 60 GHz for 0.5 only, 20 GHz gated by Q | ff, code 4 | 88.653 (+5.42) | 0.927612 (+2.34) | 1.38872 (+3.11) | 1753 | 372 | 7072 | 233 | test |
| S1: Q60 with the 60 GHz source from 0.5 | ff, code 4 | 83.922 (+0.69) | 0.926254 (+0.98) | 1.38642 (+0.81) | 1903 | 434 | 7628 | 248 | test |
| T40: 40 GHz to 0.5, 65 GHz gated by SAE, 25 GHz gated by Q | ff, code 4 | 83.838 (+0.60) | 0.925695 (+0.42) | 1.38622 (+0.61) | 2242 | 556 | 8941 | 338 | no |
| **T70: 40 GHz to 0.5, 70 GHz gated by SAE, 25 GHz gated by Q** | ff, code 4 | 83.578 (+0.34) | 0.925657 (+0.38) | 1.38619 (+0.58) | 2307 | 575 | 9197 | 348 | **yes** |
| T70 | ff, code 3 | 200.201 (+0.70) | 0.964028 (+0.45) | 1.42128 (+0.63) | 2360 | 587 | 9611 | 384 | |
| T70 | ff, code 4, wiring x0.9 | 98.690 (+0.35) | 0.921734 (+0.38) | 1.37228 (+0.57) | 2287 | 562 | 9100 | 346 | |
| T70 | fs, code 4 | 88.047 (+0.28) | 1.20111 (+0.25) | 1.80294 (+0.41) | 2826 | 699 | 11134 | 436 | |
| T70 | fs, code 3 | 218.361 (+0.37) | 1.25147 (+0.29) | 1.84901 (+0.45) | 2888 | 711 | 11413 | 418 | |
| T70 | ss, 125 C, code 3 | 180.262 (+0.20) | 1.52749 (+0.29) | 2.32616 (+0.44) | 3436 | 855 | 13280 | 480 | |
| T70 at half step: 80, 140 and 50 GHz | ff, code 4 | 83.502 (+0.27) | 0.925393 (+0.12) | 1.38581 (+0.20) | 3899 | 1017 | 15118 | 570 | |
| | ff, code 3 | 199.796 (+0.29) | 0.963716 (+0.13) | 1.42087 (+0.22) | 4005 | 1049 | 15779 | 545 | |
| | ff, code 4, wiring x0.9 | 98.329 (-0.01) | 0.921472 (+0.12) | 1.37191 (+0.20) | 3864 | 1013 | 15029 | 552 | |
| | fs, code 4 | 87.585 (-0.18) | 1.20095 (+0.09) | 1.80269 (+0.16) | 4972 | 1310 | 19047 | 639 | |
| | fs, code 3 | 218.054 (+0.06) | 1.25128 (+0.10) | 1.84874 (+0.18) | 5108 | 1330 | 19619 | 632 | |
| | ss, 125 C, code 3 | 180.091 (+0.03) | 1.52733 (+0.13) | 2.32592 (+0.20) | 6241 | 1631 | 23382 | 739 | |
| C45: T70 with 45 GHz in place of 70 from 1.25 | fs, code 4 | 87.981 (+0.21) | 1.20113 (+0.27) | 1.80296 (+0.43) | 2710 | 687 | 10773 | 368 | no |
| C45 | ss, 125 C, code 3 | 180.380 (+0.32) | 1.52753 (+0.33) | 2.32620 (+0.48) | 3143 | 781 | 12215 | 406 | |
| T70, tran bound 200 ps (`tran=tran 100p 52n 0 200p`) | ff, code 4 | 83.910 (+0.68) | 0.925657 (+0.38) | 1.39060 (+4.99) | 2143 | 579 | 8905 | 305 | no: t_access |
| T70, tran bound 200 ps | ss, 125 C, code 3 | 180.304 (+0.25) | 1.52781 (+0.61) | 2.32685 (+1.13) | 3272 | 890 | 13182 | 425 | |

T70 is within 0.70 mV and 0.63 ps of the converged figures at all six cases, and within 0.46 mV
and 0.41 ps of its own half-step variant. It is the cheapest deck tried that holds ff, code 3,
the case with the largest error of every sine deck. The decks at 60 and 65 GHz are already 0.6
to 0.7 mV off at ff, code 4, where T70 is 0.34 mV off, and T70 is twice that off at ff, code 3.
Against the deck in CI it takes these time points:

| case | CI deck: accepted / iterations / wall | T70: accepted / iterations / wall | ratio of iterations |
|---|---|---|---|
| ff, code 4 | 1833 / 6012 / 235 s | 2307 / 9197 / 348 s | 1.53 |
| fs, code 4 | 1808 / 6164 / 231 s | 2826 / 11134 / 436 s | 1.81 |
| ss, 125 C, code 3 | 1793 / 6071 / 196 s | 3436 / 13280 / 480 s | 2.19 |

The cost follows SAE's time from the edge, 1.1 ns at ff and 1.8 ns at ss, 125 C. About a fifth
of every sine deck's points are rejected. ngspice takes the step that the error estimate allows
and rejects a step whenever the estimate asks for less than 0.9 of it, and a sine's estimate
swings within every period. A grid's breakpoints set the step instead, and no step is rejected.
Two sines a quarter period apart, or a DC offset under the sine, did not lower the share in a
small test deck. A grid is no cheaper for the same error (the 5 ps grid and G70 are both
0.43 mV off at ff, code 4, at 14995 and 11784 iterations), and because its span is fixed it must
run the fine step to the latest SAE at every corner. C45, which lowers the fine frequency after
1.25 ns where only the slower corners still wait for SAE, saves 8% at ss and 3% at fs for a fourth
source, and is not taken.

## Steps outside the reads

tran's bound outside the sine spans cannot be relaxed, as 200 ps moved t_access by 4.4 ps at ff
(above). Halving it does not converge the split at ff either. ngspice's reltol of 1e-3 leaves
about 1 mV in every node, and the state that the writes and the priming read leave before a
timed read depends on the steps taken there.

| T70 at ff, code 4 | reltol | tran bound | split_mv | t_sae_ns | t_access_ns | accepted | rejected | iterations | wall, s |
|---|---|---|---|---|---|---|---|---|---|
| as taken | 1e-3 | 100 ps | 83.578 | 0.925657 | 1.38619 | 2307 | 575 | 9197 | 348 |
| | 1e-3 | 50 ps | 84.565 | 0.925383 | 1.38603 | 2718 | 515 | 9766 | 325 |
| | 1e-3 | 25 ps | 83.651 | 0.925340 | 1.38605 | 3667 | 499 | 11869 | 362 |
| `option=reltol=1e-4` | 1e-4 | 100 ps | 83.044 | 0.925049 | 1.38569 | 5661 | 2217 | 24550 | 730 |
| | 1e-4 | 50 ps | 83.074 | 0.925054 | 1.38567 | 5970 | 2173 | 25056 | 747 |

At reltol=1e-3 the split at ff moves by up to 1 mV and the times by 0.3 ps with no trend, and
with reltol=1e-4 the same change moves them by 0.03 mV and 0.02 ps. At fs and ss, halving the
bound moved the split by 0.40 and 0.14 mV. The decks compared above take the same steps up to
34.9 ns, but any change of the deck before the timed reads can move the split at ff by about
1 mV with no change of accuracy. At ff the 1 mV rule is at the level of the solver's own
tolerance.

## The committed deck

benches/read_grid.sp, regenerated by `tclsh scripts/gen_read_grid.tcl`, run through signoff
itself:

    signoff sim signoff/clinch.toml read_path --corner fs --at vdd=1.08 --at temp=-40 -j 1 --out /work/runs/h1/final_fs
    signoff sim signoff/clinch.toml read_path --corner ss --at vdd=1.08 --at temp=125 -j 1 --out /work/runs/h1/final_ss

| corner | t_access_ns | split_mv | wl_glitch_mv | t_sae_ns | time points | wall, s |
|---|---|---|---|---|---|---|
| fs, 1.08 V, -40 C, code 4 | 1.8029 | 88.047 | 13.609 | 1.2011 | 2826 | 355 |
| ss, 1.08 V, 125 C, code 3 | 2.3262 | 180.26 | 15.472 | 1.5275 | 3436 | 393 |

Both equal T70's figures above. The CI deck's own runs of the base folders took 249 s (fs) and
220 s (ss) on the same machine. With code 4 the converged split at fs, 1.08 V, -40 C is 87.8 mV
and at ff, 1.08 V, -40 C 83.2 mV with the nominal wiring, so bitline_split (90 mV) is not met
there until the codes are decided again on this deck.

At ss, 1.08 V, 125 C the clock pin crosses half the supply 0.25 ns after the source's edge, and
the last Q 2.57 ns after it. The CI deck's windows closed 2.6 ns after the edge, 26 ps past that
Q. The gated coarse source runs until every Q has settled, up to 4 ns.
