# Design review: tests and results

The design review of the plan found ten faults (R1 to R10) and a second reading found one more
(S1); their failing cases and fixes are in the design review of the plan. This table gives, for each, the
test or run that shows the case and the fix holding, its result, and the run that made it.
Review runs apply a patch from tests/review/ to a copy of the tree with
`scripts/review_case.sh CASE BENCH [options]`; the product itself carries no switch for them.
Runs named "milestone 2" need corners closed, mismatch or layout, and have not been made.

| id | test or run | result | run |
|---|---|---|---|
| R1 | read_path reads W0 right after W15 (every bit changes) with the sequencer as transistors, and prints the peak of every unaddressed word line (wl_glitch_mv) | all 20 runs (5 corners, 1.08 and 1.32 V, -40 and 125 C) read correctly; the highest unaddressed word line peak is 24.4 mV (ff, 1.32 V, 125 C) | `signoff sim signoff/clinch.toml read_path` |
| R2 | tester on an ideal memory with A[2] on both high predecoder inputs (Icarus); the same alias planted in the macro's decoder, run through macro_checker | 384 of 512 in both; the clean macro scores 512 | `make test` (tester_checkerboard_sees_a2_alias); `scripts/review_case.sh r2_decoder_alias macro_checker --corner tt --at vdd=1.2 --at temp=25` |
| R3 | sense inputs swapped in every column, read_path | the run fails: every Q switches the wrong way and outside its read cycle. The split is taken on the bit lines, which the swap does not touch, so it stays positive; the Q checks are what catch it | `scripts/review_case.sh r3_sense_swapped read_path --corner tt --at vdd=1.2 --at temp=25` |
| R4 | supply_current with the sequencer on a supply of its own, so that the macro supply carries the macro without the sequencer, and the sequencer's current measured apart | 191.3 uA without the sequencer and 87.0 uA for the sequencer, which add up to the 278.3 uA of the whole macro in the CI run, so the sequencer is 31% of the supply current and the row holds with it. A first copy that put a 0 V source in series with the sequencer's supply did not finish within the bench's 30-minute time-out in two runs (see the design notes, Benches and simulation); it stays in tests/review/ | `scripts/review_case.sh r4_sequencer_apart supply_current`; `... r4_sequencer_supply supply_current` (time-out) |
| R5 | read_path writes 0000 and FFFF and reads both back | both values read back in all 20 runs; column LVS is milestone 2 | `signoff sim signoff/clinch.toml read_path` |
| R6 | hold_leak with every output latch started at mid-rail, with and without the read before the clock stops | with the read: 22.5 nA per bit, every node at a rail. Without the read the latches still left mid-rail during the run (the transient resolved them), so the case did not reproduce the crowbar; that run gave 35.8 nA per bit, and the extra 13 nA is not yet explained | `scripts/review_case.sh r6_latch_midrail_read hold_leak`, `... r6_latch_midrail_noread hold_leak` |
| R7 | split_mv against TRIM on the read_path deck | table below; code 7 leaves 1 to 31 mV, code 6 gives 151 to 249 mV, so 6 is chosen at every corner | the two sweeps named in trim/codes.sp |
| R8 | bench times, one core a run | table in the README | `signoff sim` runs above |
| R9 | snm with the state seeds swapped; a copy with one seed for both states | swapped order: 252.6 mV, as the nominal run; one seed: the run fails with "state 0 not held at zero noise" | `scripts/review_case.sh r9_seeds_swapped snm --corner tt --samples 0`, `... r9_one_seed snm --corner tt --samples 0` |
| R10 | macro_checker at tt with TRIM = 0 | 512 of 512 read, 512 written; TRIM = 0 at ss and sf is milestone 2 | `scripts/review_case.sh r10_trim_zero macro_checker --corner tt --at vdd=1.2 --at temp=25` |
| S1 | RD and WR registered directly in rtl/seq.sv, one XOR ahead of ACC | in the RTL and the mapped netlist; the routed data-to-data checks belong to the sequencer's flow script, which is not built yet (signoff/pending, seq_flow) | |

## split_mv against TRIM

Schematic read_path, minimum over 16 columns and the last two reads, in mV. Empty cells were not
run, except three runs that stopped with "timestep too small" before the power-up state was
added to the benches: code 5 at tt, 1.32 V, -40 C; code 4 at tt, 1.08 V, 125 C; code 7 at fs,
1.08 V, 125 C.

| corner | supply, temperature | code 7 | code 6 | code 5 | code 4 |
|---|---|---|---|---|---|
| tt | 1.08 V, -40 C | 4.4 | 175.9 | 449.6 | 715.6 |
| tt | 1.32 V, -40 C | 7.7 | 214.0 | | 848.9 |
| tt | 1.08 V, 125 C | 16.2 | 191.5 | 425.0 | |
| tt | 1.32 V, 125 C | 18.2 | 228.9 | 519.0 | 774.4 |
| ss | 1.08 V, -40 C | 1.1 | 151.6 | | |
| ss | 1.32 V, -40 C | 3.0 | 226.4 | | |
| ss | 1.08 V, 125 C | 7.6 | 177.7 | | |
| ss | 1.32 V, 125 C | 11.6 | 210.3 | | |
| ff | 1.08 V, -40 C | 5.4 | 194.0 | | |
| ff | 1.32 V, -40 C | 12.8 | 239.1 | | |
| ff | 1.08 V, 125 C | 20.1 | 192.5 | | |
| ff | 1.32 V, 125 C | 30.6 | 248.9 | | |
| sf | 1.08 V, -40 C | 5.1 | 199.2 | | |
| sf | 1.32 V, -40 C | 8.6 | 231.6 | | |
| sf | 1.08 V, 125 C | 15.0 | 176.8 | | |
| sf | 1.32 V, 125 C | 19.1 | 222.7 | | |
| fs | 1.08 V, -40 C | 1.6 | 167.0 | | |
| fs | 1.32 V, -40 C | 1.0 | 190.8 | | |
| fs | 1.08 V, 125 C | | 160.8 | | |
| fs | 1.32 V, 125 C | 14.2 | 210.1 | | |
