# The cost of proof: where CI's time goes, and each speed-up against the deck it replaces

Runs of 2026-12-25 on the 8-core machine of this checkout, each ngspice on one thread. The
deck of each run is the one that `signoff sim` wrote (run folders under /tmp/runs, not kept);
`scripts/profile_run.tcl` and `scripts/run_variant.tcl` rerun such a folder's deck, the first
pausing at phase boundaries for ngspice's `rusage`, the second with edits. Wall times below
were taken while other runs shared the machine (up to 10 runs on 8 cores during the macro
comparisons), so they are upper bounds; time points and Newton iterations do not depend on
the load, and are the measure that each comparison uses. The quiet-machine times of the whole
run are those of the README's table.

## Where the time goes

Commands (from the project's root):

    signoff sim signoff/clinch.toml BENCH --corner C --at vdd=V --at temp=T -j 1 --out /tmp/runs/NAME
    tclsh scripts/profile_run.tcl /tmp/runs/NAME/spec/BENCH/FOLDER T1 T2 ...

### read_path, ss, 1.08 V, 125 C (the access corner; its runs take 191 to 236 s at every end)

Boundaries 0.001 5 25 34.9 38.2 44.9 48.2 ns; deck of before this issue (grid 34.9 to 38.2 and
44.9 to 48.2 ns).

| phase | seconds | accepted | rejected | Newton iterations |
|---|---|---|---|---|
| reading the netlist (620,520 lines, 16,033 equations) | 13.0 | | | |
| operating point (with the first time points) | 2.9 | 10 | 0 | 273 |
| 0 to 5 ns | 4.8 | 69 | 1 | 180 |
| 5 to 25 ns: two writes, the priming read | 26.8 | 242 | 12 | 992 |
| 25 to 34.9 ns | 17.8 | 127 | 8 | 614 |
| 34.9 to 38.2 ns: timed read of W0 (grid) | 59.5 | 732 | 0 | 2136 |
| 38.2 to 44.9 ns | 9.9 | 86 | 5 | 359 |
| 44.9 to 48.2 ns: timed read of W15 (grid) | 66.0 | 737 | 0 | 2164 |
| 48.2 to 52 ns | 5.4 | 51 | 1 | 208 |

The operating point costs seconds, not minutes (ngspice's analysis time for it, 7.7 s, is
nearly all device loading: 273 iterations at about 28 ms). Every time point costs about 80 ms
(2.9 iterations of 28 ms, nearly all of it the evaluation of 3,700 PSP transistors), and the
grid's 6.6 ns take 1,469 of the run's 2,054 points: 61% of the run. **Why read_path spends 4 to
7 s a simulated ns and macro_checker 1.4:** outside the grid read_path takes 1.3 s a ns, as
macro_checker does. Inside it, each of the grid's corners is a breakpoint, after which ngspice
cuts the step to a tenth of the corner spacing and the order to one, then at most doubles it:
2, 4, 8 and 6 ps, about 4.4 points in every 20 ps, an average step of 4.5 ps where the grid's
20 ps was meant as a bound.

### macro_checker, ss, 1.08 V, -40 C

Boundaries 0.001 15 175 335 495 ns (the operating point, the first write pass, the read
passes and the write of the inverse).

| phase | seconds | accepted | rejected | Newton iterations |
|---|---|---|---|---|
| reading the netlist | 10.9 | | | |
| operating point (with the first time points) | 16.2 | 10 | 0 | 348 |
| 0 to 15 ns: reset | 13.1 | 200 | 6 | 555 |
| 15 to 175 ns: checkerboard written | 210.6 | 2189 | 181 | 8657 |
| 175 to 335 ns: read, write inverse | 222.9 | 2232 | 181 | 9617 |
| 335 to 495 ns: read, write inverse | 286.7 | 2232 | 181 | 9607 |
| 495 to 656 ns: inverse read | 320.3 | 2339 | 274 | 11112 |

13.7 time points a ns, of which 10 are tran's 100 ps bound: the step is at its bound for most
of the run. A point costs 96 ms (4 iterations of 24 ms); the later phases' higher seconds for
the same points and iterations came when eight more runs joined the machine.

### hold_leak, ff, 1.32 V, 125 C (deck of before this issue)

Boundaries 0.001 5 170 200 ns.

| phase | seconds | accepted | rejected | Newton iterations |
|---|---|---|---|---|
| reading the netlist | 12.3 | | | |
| operating point | 18.9 | 10 | 0 | 476 |
| 0 to 5 ns | 5.2 | 71 | 2 | 209 |
| 5 to 170 ns: sixteen writes and a read | 266.9 | 2476 | 358 | 10359 |
| 170 to 200 ns: clock stopped | 24.6 | 350 | 11 | 914 |
| 200 to 220 ns: the measured window | 10.9 | 210 | 1 | 444 |

The figure reads the last 10 ns; 79% of the run wrote the data that it holds.

### supply_current, tt, 1.2 V, 25 C (deck of before this issue)

Boundaries 0.001 5 45 ns.

| phase | seconds | accepted | rejected | Newton iterations |
|---|---|---|---|---|
| reading the netlist | 16.7 | | | |
| operating point | 14.3 | 10 | 0 | 377 |
| 0 to 5 ns | 8.1 | 72 | 2 | 314 |
| 5 to 45 ns: warm-up | 75.3 | 576 | 102 | 2782 |
| 45 to 246 ns: the 20 measured cycles | 400.1 | 2965 | 581 | 14814 |

### Operating points

No bench's operating point costs minutes: 3 to 8 s in read_path, 16 s in macro_checker, 19 s in
hold_leak, 14 s in supply_current, against 13 to 17 s for reading the netlist. A power-up
transient with .ic in their place would save at most those seconds and start every other node
from zero, so it is not taken for read_path, macro_checker and supply_current. hold_leak's
change below is of another kind: it drops the writes, and its .ic holds the operating point on
the stored data.

## Speed-ups, each against the deck as it was

Figures of the deck as it was come from `signoff sim` of that deck (the baseline runs), the
others from `tclsh scripts/run_variant.tcl FROM TO EDIT...` on the baseline's folder, or from
`signoff sim` of the new deck. Tolerances: 1%, 2 mV for splits, 5 ps for times, bits identical.

### read_path: the grid's windows end 0.27 ns after the last Q of the slowest end (taken)

The split is thinnest at fs, 1.08 V, -40 C; the access time is longest at ss, 1.08 V, 125 C.
Variants on the folder of `signoff sim signoff/clinch.toml read_path --corner fs --at vdd=1.08
--at temp=-40 -j 1`, e.g. `tclsh scripts/run_variant.tcl FOLDER /tmp/runs/var/rp_fs_end nogrid
grid=34.9:37.6:20 grid=44.9:47.6:20`; the taken deck by `signoff sim` itself.

| deck | t_access_ns | split_mv | wl_glitch_mv | t_sae_ns | accepted | rejected | taken |
|---|---|---|---|---|---|---|---|
| fs: as it was (grid 34.9-38.2, 44.9-48.2 ns, 20 ps) | 1.80471 | 91.163 | 13.6086 | 1.2026 | 2061 | 51 | reference |
| fs: 40 ps grid over the same windows | 1.81022 | 98.363 | 13.6086 | 1.20741 | 1342 | 47 | no: split +7.2 mV |
| fs: no grid, trtol=1 | 1.81827 | 109.835 | 14.0427 | 1.2179 | 1267 | 389 | no: split +18.7 mV |
| fs: no grid, trtol=2 | 1.82802 | 123.93 | 13.9066 | 1.22654 | 994 | 241 | no: split +32.8 mV |
| fs: windows 34.95-37.6, 44.95-47.6 ns (corners shifted by 10 ps) | 1.80369 | 92.938 | 13.6086 | 1.20341 | 1782 | 47 | no: split +1.8 mV, near the 2 mV bound, for 1% fewer points than the next |
| fs: windows 34.9-37.6, 44.9-47.6 ns, corners unchanged | 1.80455 | 91.163 | 13.6086 | 1.2026 | 1808 | 47 | yes (as two sources) |
| fs: the same and a 1 ns bound outside the windows | 1.81841 | 91.17 | 12.6963 | 1.20252 | 1573 | 69 | no: t_access +13.7 ps |
| fs: the taken deck (benches/read_grid.sp) | 1.8046 | 91.163 | 13.609 | 1.2026 | | | within 0.1 ps and 0.001 mV |
| ss, 125 C: as it was | 2.32729 | 182.515 | 15.4716 | 1.52956 | 2054 | 27 | reference |
| ss, 125 C: the taken deck | 2.3272 | 182.43 | 15.472 | 1.5296 | | | within 0.1 ps and 0.09 mV |

The last Q of the slowest end comes 2.33 ns after the clock edge, so the windows now close at
37.6 and 47.6 ns; up to there the grid's corners are those of before, so the figures read
inside the windows move only by what the changed steps between the windows leave in the state
at the second read (0.09 mV at ss). The runs take 12% fewer time points.

### hold_leak: the held state from .ic in place of sixteen writes and a read (taken)

Only ff, 1.32 V, 125 C runs. The new deck starts from benches/power_up_hold.sp: .ic on every
cell (even words 0000, odd words FFFF) and on every output latch (Q = 0), which is the state that
the writes and the read of word 0 left; every pin low and the clock stopped, reset released at
2 ns; it fails if any Q or storage node is not within 5% of a rail or a cell holds the wrong
value, and averages the supply current over 20 to 30 ns. A first version with .nodeset in
place of .ic left every cell at its metastable point and failed its own check (design notes).

| deck | leak_per_bit_na | wall (shared machine) |
|---|---|---|
| as it was: writes, read, clock stopped, 220 ns | 36.1829 | 317 s |
| .ic held state, 30 ns | 36.1731 (-0.03%) | 111 s |

Command: `signoff sim signoff/clinch.toml hold_leak --corner ff --at vdd=1.32 --at temp=125 -j 1`,
before and after.

### supply_current: a 250 ps bound on the step (taken)

Only tt, 1.2 V, 25 C runs; the figure averages the supply current over 20 cycles.

| deck | i_avg_ua | accepted | rejected | wall (shared machine) | taken |
|---|---|---|---|---|---|
| as it was: tran's 100 ps bound | 273.015 | 3623 | 685 | 443 s | reference |
| 1 ns bound (`tran=tran 100p 246n 0 1n`) | 271.469 (-0.57%) | 2421 | 758 | 405 s | no: the smaller move below is as cheap within 8% |
| 250 ps bound (`tran=tran 100p 246n 0 250p`) | 273.796 (+0.29%) | 2763 | 750 | 415 s | yes |

The deck also saves only i(vddm), the one vector that its figure reads.

### macro_checker: the step bound and method (none taken; the gap is pending)

Reference: the deck as it was with a corner every 10 ps from 644.9 to 650 ns, over the read of
word 15 (the last op), and a measure of the interval from wl15's rise to SAE's in it
(`tclsh scripts/run_variant.tcl FOLDER /tmp/runs/var/mc_ss_ref 'pre=save xdut.wl15 xdut.sae'
'meas=let halfv = vsup / 2' 'meas=meas tran t_wl_sae trig v(xdut.wl15) val=$&halfv rise=1
td=644n targ v(xdut.sae) val=$&halfv rise=1 td=644n' 'meas=let t_wl_sae_ps = t_wl_sae * 1e12'
echo=t_wl_sae_ps grid=644.9:650:10`; every candidate carries the same save and measure). At ss,
1.08 V, -40 C and at fs, 1.32 V, 125 C. The grids over every read ("w") run from 0.3 to 2.2 ns
after each read's clock edge, ops 16, 18, ... 46 and 48 to 63, one source a read.

| deck | ss: interval, ps | ss: bits | ss: accepted / rejected | ss: wall | fs: interval, ps | fs: bits | fs: accepted / rejected | fs: wall | taken |
|---|---|---|---|---|---|---|---|---|---|
| reference | 157.7 | 512 / 512 | 11381 / 810 | 1207 s | 64.0 | 512 / 512 | 12115 / 1273 | 1261 s | |
| as it was: gear, tran's 100 ps | 197.4 (+39.6) | 512 / 512 | 9191 / 823 | 1087 s | 72.7 (+8.7) | 512 / 512 | 9941 / 1291 | 1135 s | no: +39.6 ps |
| trap, 100 ps | 280.8 (+123.1) | 512 / 512 | 8347 / 290 | 1023 s | 94.2 (+30.3) | 512 / 512 | 8676 / 509 | 1033 s | no |
| gear, 1 ns | 196.8 (+39.1) | 512 / 512 | 6269 / 1356 | 1002 s | 72.8 (+8.8) | 512 / 512 | 6227 / 1423 | 966 s | no |
| gear, 100 ps, xtrtol=1 | 173.3 (+15.6) | 512 / 512 | 15609 / 4434 | 1596 s | 69.1 (+5.2) | 512 / 512 | 16206 / 4621 | 1535 s | no |
| gear, 1 ns, xtrtol=1 | 173.3 (+15.5) | 512 / 512 | 13559 / 4636 | 1511 s | 69.0 (+5.0) | 512 / 512 | 13012 / 4603 | 1422 s | no |
| gear, 1 ns, xtrtol=0.5 | stopped at the first step ("timestep too small") | | | | the same | | | | no |
| gear, 1 ns, 40 ps grid (w) | 163.6 (+5.9) | 512 / 512 | 12281 / 1058 | 1107 s | 74.3 (+10.3) | 512 / 512 | 12311 / 995 | 1044 s | no |
| gear, 1 ns, 20 ps grid (w) | 158.8 (+1.0) | 512 / 512 | 18999 / 1047 | 1489 s | 67.3 (+3.3) | 512 / 512 | 18703 / 977 | 1374 s | within 5 ps |
| gear, 1 ns, 20 ps grid from 50 ps before the tester's outputs move (tflop after the edge) to 1.45 ns after, one source with td = tflop - 50 ps | 158.5 (+0.8) | 512 / 512 | 16296 / 1142 | 1378 s | 67.2 (+3.3) | 512 / 512 | 15902 / 976 | 1297 s | within 5 ps; no: cost, below |

The last row's deck was committed (6a2b2eb) and run by `signoff sim` at ss, 1.08 V, -40 C and
fs, 1.32 V, 125 C (with the measure added by `tclsh scripts/run_variant.tcl` on those folders),
and at tt, ff, sf and ss, 1.0 V, -40 C: 512 of 512 read and 512 of 512 written everywhere. In
a clean clone's CI it took 21.1 to 22.7 min a run at tt, ss, ff, sf and fs (eight runs at once on
8 cores), against 17.7 to 18.7 min for the deck as it was in the next CI on the same machine
(656de9a, README, Run times): a fifth more. Its run at ss, 1.0 V, -40 C had done 16 of its 32
reads after 18 min; that CI was stopped and the deck taken back.

Walls of up to ten runs on 8 cores; the rows were run in three rounds of their own, so walls
compare only within a round (reference, as it was, trap and 1 ns; then xtrtol; then the grids).
No cheaper deck holds the interval: the step bound alone does not reach the delay line's edges,
and ngspice's error control, tightened by xtrtol, costs more than the grid and still misses by
5 to 16 ps. The one deck that holds it costs a fifth more in CI, about 20 core-minutes over the
six runs, more than the other cuts of this issue save together. macro_checker keeps tran's 100 ps
bound and gear; its reads carry the longer interval, that is more split than the transistors
give (about 60 mV at ss at read_path's 1.5 mV/ps), so the checker shows function, and read_path,
with its grid, judges the split at every corner. The gap is listed in signoff/pending
(checker_sae_timing). The 1 ns bound alone (8 to 15% less wall at ss and fs, same interval) was
run at those two ends only and is not taken before it has run at the other four.

### model_vs_column's fault (not moved)

The WLEN fault (tests/faults/wlen_driver_narrow.patch) fails model_split_at_code, the model's
own split at the recorded code. The model needs all three block decks; a command bench of the
block decks and the model alone (model_vs_column.tcl without its read_path run) took
model_periphery 149.8 s, model_column 145.1 s and model_sense 187.9 s on the shared machine
(`signoff sim signoff/clinch.toml model_split --corner tt -j 1`, with that bench added to
signoff/clinch.toml for the run and taken out again), and
it would run in every CI as well as in the fault: about 6 minutes added to save about 3. The
periphery's own bench, periph_timing, which prints the word line's time that the fault moves,
took 200 to 250 s a corner on the shared machine, and a row on it would run at five corners.
The block decks' 10 ps step cannot be relaxed either: the model's split moves 3.25 mV for
each ps of its timing parameters (S = 3254 mV/ns at tt), and a periphery deck with a 1 ns bound
and trtol=1 moved ACC to SAE by 3.5 ps. So the fault stays on model_vs_column. The block decks
and the model are the short part that the fault needs, and no shorter deck prints a figure
that the slip moves by enough to fail.

## The whole run after the cuts

CI run of commit 656de9a on a clean clone (`CI=true bash .ci/run`, empty HOME, 8 cores): both
configurations SIGNOFF PASS, 51.1 min wall and 222.2 min of user CPU; by the run folders
(`tclsh scripts/run_times.tcl`), bench runs 211.1, faults 10.9 and the column's configuration
0.8 core-minutes, 222.8 in all. The machine's yardstick, read_path at ss, 1.08 V, 125 C, took
227 s, against 209 to 217 s for ss in the CI run of before this work, and macro_checker 17.7 to
18.7 min a run against 14.3 to 16.1 there: the two runs were on machines of the same kind but
not of the same speed, so the cuts (hold_leak 3.3 min, read_path 12% of its time points,
supply_current 18% of its time points) do not show as a smaller whole. The whole stays past
the 100 core-minutes aimed at (README, Run times; pending, ci_core_minutes).

## Found later: the steps compared here were not converged

Each comparison above held a cheaper deck to the deck before it, not to a converged one. Halving
the steps at the thinnest ends later showed that read_path's 20 ps grid read the split 3.4 mV
high at fs and 11 mV high at ff, 1.08 V, -40 C, code 4, and that the model's block decks at their
10 ps step were off by up to 2.2 ps and 4.4 mV; neither step was taken on convergence, and the
block decks' step could in fact be bounded more cheaply. Both are replaced by decks within 1 mV
and 1 ps of their converged steps (records/read_convergence.md, records/model_convergence.md).
The windows of read_path's grid were also said to end 0.27 ns after the last Q of the slowest
end; timed from the clock source, which the windows follow, they ended 26 ps after it.

The converged decks' cost, CI run of commit 3df4e1d on a clean clone (`CI=true bash .ci/run`,
empty HOME, 8 cores; `tclsh scripts/run_times.tcl build/signoff/clinch/spec
build/signoff/clinch/faults build/signoff/column`): both configurations SIGNOFF PASS, 38.0 min
by the clock, 241.8 core-minutes by the run folders. read_path's twenty runs took 244 to 427 s
(105.5 core-minutes, against 76.1 on the 20 ps grid), macro_checker's six 16.6 to 17.9 min
(102.5, deck unchanged; 108.9 in the run of 656de9a), the new bench model_split 3.5 min and the
WLEN fault on it 4.0 min (10.8 on model_vs_column before). The wall time fell by 13 min because
the rows are now listed longest run first and signoff starts runs in their order.
