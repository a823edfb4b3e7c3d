# clinch-array

clinch-array is a 16-word by 16-bit synchronous SRAM hard macro on IHP SG13G2, for the scratch
buffers of a processor or an accelerator. It uses the kit's sg13_lv MOS devices only, runs from
one supply of 1.08 to 1.32 V over -40 to 125 C, and reads in 5 ns or less at the slow corner.
The bit cell is a Schmitt-trigger 8T cell: a plain inverter cross-coupled with a Schmitt-trigger
inverter, whose raised trip point guards the stored state during a read. Sense enable comes from
a tapped delay line set by a 3-bit trim code that is chosen per process corner at the factory.

## Block diagram

```
 CLK RST_N EN WE A D                                   TRIM[2:0]
   |   |    |  |  | |                                      |
 +-v---v----v--v--v-v--+ ACC,RD,WR  +-----------+  DL_B   +v-------------+
 | seq  (SystemVerilog)|----------->| ctrl      |-------->| delay_line   |--SAE-+
 | input flops, ACC    | AQ[3:0]    | PCH_B,    |<--SAE---| 8 entries    |      |
 +---------------------+ DQ[15:0]   | WLEN,WDEN |         +--------------+      |
        |AQ      |DQ                +-----------+                               |
 +------v------+ |            PCH_B, WDEN |                                     |
 | row_decoder | |   +--------------------v-------------------------------------v--+
 | 2x(2:4) pre | +-->| column x16: precharge_eq | 16 x st8t_cell | write_driver |    |
 | wl_driver   |     |             BL/BLB ------------------------> sense_amp -> Q |
 +-----WL[15:0]----->+ (WL runs across all 16 columns)                              |
                     +--------------------------------------------------------------+
```

RST_N also reaches ctrl, which ends the word-line and write enables at once on reset. One word is
one row and each bit is one column, so every access opens all 16 columns. The clock's
high phase is the access and its low phase restores the bit lines.

## Results

Runs are those of `signoff run signoff/clinch.toml` in the CI run of commit 7216d9f (2026-12-26) on a clean
clone (.ci/run, the run of the Run times section), unless another command is named.
macro_checker and read_path simulate the drawn column's extraction (the configuration's column
cell); the decoder, ctrl, delay line and sequencer are schematics, and the benches whose rows the
specification sets on the schematic (snm, sa_offset, hold_leak, supply_current) hold schematic
leaves, with junction areas and wire loads estimated from the drawn cell. The configuration is
of kind models, so signoff labels each row "met on the schematic"; the source column below says
what was simulated.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| function_typ: checkerboard and inverse, 512 reads | 512 bits | 512 (bits_written 512) | tt | whole macro, extracted column, `macro_checker` | met |
| checkerboard at every corner | 512 bits | 512 at each of the five corners | tt, ss, ff, sf, fs | whole macro, extracted column, `macro_checker` | met |
| read_access, clock to last Q, recorded code (3 at ss) | 5.0 ns max | 2.624 ns | ss, 1.08 V, 125 C (2.587 at -40 C) | extracted column, `read_path` | met |
| read_snm, nominal | 140 mV min | 204.6 mV | fs, 1.08 V (worst of five) | schematic, `snm` | met |
| read_snm_mismatch, worst of 40 | 70 mV min | 228.1 mV | tt, 1.08 V | schematic, `snm --samples 40` | met |
| bitline_split at SAE, recorded codes (3 at every corner) | 90 mV min | 242.0 mV | ss, 1.08 V, -40 C (worst of 20) | extracted column, `read_path`; its netlist leaves out the 6.8 fF WLEN wire, which lowers the split | met |
| sa_offset_sigma, 40 samples | 15 mV max | 9.81 mV | tt | schematic, `sa_offset --samples 40` | met |
| hold_leakage per bit | 40 nA max | 38.4 nA | ff, 1.32 V, 125 C | schematic with estimated loads, `hold_leak` | met |
| supply_current, alternating R/W: each word written and then read back, words holding FFFF and 0000 in turn, from cells at 0 | 300 uA max | 286.3 uA | tt, 1.2 V, 100 MHz | schematic with estimated loads, `supply_current`; a pattern in which every write inverts the stored word and the address changes in every cycle draws more than 300 uA | met |
| model_agreement | 15% max | 1.57% (1.595 against 1.621 ns) | tt | model and extracted column, `model_vs_column` | met |
| model_split (project's own) | 25% max | 0.80% (307.4 against 309.8 mV) | tt | the same run | met |
| model_split_at_code (project's own) | 90 mV min | 307.4 mV | tt | model, `tclsh benches/model_vs_column.tcl model` (bench model_split) | met |
| words_kept (project's own): words kept after four accesses cut by RST_N | 16 words | 16 | ss, 1.08 V, -40 C and ff, 1.32 V, -40 C | whole macro, extracted column, `reset` | met |
| logic_bench: failed checks of the sequencer bench around the model | 0 | 0 (2673 reads checked, RST_N swept over 54 reads and 54 writes) | none | model and sequencer RTL in Icarus, `signoff sim ... seq_bench` | met |
| logic_reset: sequencer output bits unknown after reset | 0 | 0 of 23 | none | sequencer RTL in Icarus, `signoff sim ... seq_bench` | met |
| logic_setup_slack, with ACC rising after AQ, DQ, RD and WR | 0 ns min | 0.024 ns (order at fast; 0.950 ns worst check at slow) | slow and fast Liberty, 5% derate | routed sequencer, `signoff sim ... seq_flow` | met |
| logic_hold_slack | 0 ns min | 0.142 ns | fast Liberty, 5% derate | routed sequencer, `signoff sim ... seq_flow` | met |
| logic_route | 0 | 0 violations | | detailed routing, `signoff sim ... seq_flow` | met |
| retention_0v8 (stretch) | above 0 mV | 329.7 mV worst of 40 | tt | schematic, `retention` | met, gates nothing |
| write_1v0_cold (stretch) | 512 bits | 512 | ss, 1.0 V, -40 C | whole macro, extracted column, `macro_checker` | met, gates nothing |

Records of runs too long for CI, each with its command, are in records/:

| record | what was run | result |
|---|---|---|
| records/march_tt.txt ... march_fs.txt | March C- (`make march CORNER=c`), whole macro, schematic column with estimated loads, five corners in parallel, one core each | 1280 of 1280 reads correct at tt, ss, ff, sf and fs |
| records/march_tt_extracted.txt | March C- at tt after the whole macro moved to the extracted column | 1280 of 1280 |
| records/trim_sweep.md | split_mv against every trim code on the extracted column at tt, ss and ff, before read_path bounded its step over the timed reads | one code moves the split by about 100 mV; these splits read high (63 mV at ss, code 4) and are not used |
| records/trim.md | `make trim` of 2026-12-25, on the ctrl and delay line of before, whose codes trim/codes.csv still holds: the trim search on the read_path deck, a code kept only with both the nominal wiring and the column's wiring scaled to the corner (design review M5, D16), and March C- at each code's thinnest end, five corners in parallel, one core each | code 3 at every corner; smallest split 171.5 mV nominal (sf, 1.08 V, 125 C), 165.7 mV scaled (ss); code 4 fails at every corner (83.6 mV at ff, 88.0 at fs); 1280 of 1280 at every code's thinnest end |
| records/trim_guard_run.md | `make trim` of 2026-12-26 on the sense timing from the word line, with the 10-seed guard (design review D3, D8, D9); written by scripts/trim_record.tcl as records/trim.md and kept under this name, because it left the codes of records/trim.md in place. Three seed decks (sf seeds 5 and 6, tt seed 5, all at code 3) were written while read_path held rshunt 1e10 for a trial | code 4 passes the nominal search everywhere; the guard stepped tt, sf and ss to code 3; sf recorded code 3 (worst seed 179.9 mV against the sense amplifier's 54.2 mV, March C- 1280 of 1280); tt, ss, ff and fs stopped on runs that could not finish (pending) |
| records/read_convergence.md | read_path at its thinnest ends (ff and fs, 1.08 V, -40 C, codes 4 and 3; ss, 1.08 V, 125 C) at a grid of 20, 10, 5 and 2.5 ps, and the cheaper decks against the converged figures (design review D16) | the 20 ps grid read the split 11 mV high at ff; the deck taken is within 0.7 mV and 0.63 ps of the 2.5 ps grid and of its own half step |
| records/model_convergence.md | the model's three block decks at their step, half and a quarter, and bounded decks against them, at tt | the 10 ps step was 2.2 ps and 4.4 mV off; the decks taken are within 1 ps and 1 mV, and 30% faster |
| records/checker_convergence.md | macro_checker's interval from the word line's rise to SAE's in its last read, on a converged step and with candidate step bounds, at ss and fs | 39.6 and 8.7 ps long at tran's bound; no candidate holds 5 ps at about the deck's cost (pending) |
| records/trim_first_run.md | the first `make trim`, before read_path bounded its step | code 4 everywhere on splits that read high; not used |
| records/macro_mismatch.md | read_path with mismatch, 10 seeds, ss, 1.08 V, -40 and 125 C, code 3, converged step | every seed that ran reads correctly; smallest split 104.8 mV (seed 9, -40 C), 45.9 mV above the sense amplifier's 6-sigma offset; seed 4 at -40 C fails at the operating point (pending) |
| records/crossings.md | each block's shortest bench at four crossed corners (`make crossings`) | every row met; thinnest: word line 0.782 ns against 0.8 ns at ss, -40 C; its read_path splits were taken before read_path bounded its step and read high |
| records/supply_breakdown.md | supply_current with each block on its own supply (design review M6) | 275.3 uA in all; ctrl and delay line 38.8 uA against the review's 30 (pending) |
| records/hold_leak_blocks.md | hold_leak with each block on its own supply (design review R6) | where the standby current flows |
| records/reset.md | the reset bench at ss and ff, both temperature ends, on the ctrl of before and of now, and its step's convergence | before: word line 0 rises to the supply in a cut write and SAE fires with no word line at ff; now: no word line above 3.8 mV, words_kept 16 at every end |

Other measured figures: codes 7 and 6 leave -7 to 10 mV and code 5 63 to 82 mV at 1.08 V, 125 C
at every corner, so the fast end of the trim fails as it should (records/trim.md, make trim of
2026-12-26); code 0, the slowest, read at every corner with the delay line of before
(records/trim_sweep.md); the sense amplifier resolves in 0.68 ns at ss with 90 mV. SAE ends the
word line within 0.191 ns at every corner (periph_timing, doc/periphery.md), and a reset in any
part of an access leaves every word that the access does not write (records/reset.md).

## Column layout

One bit column is drawn in Magic by `layout/column.tcl`, which stacks the write driver and sense
amplifier (`layout/periphery.tcl`), the 16 bit cells (`layout/array.tcl`) and the precharge,
from the bottom up. The scripts place the kit's own device generators and draw the wires
between them. `make layout` writes build/layout/column.gds (never committed) and a flat copy of
the layout for the rule script.

| part | size |
|---|---|
| bit cell, drawn once and placed 16 times, every other row mirrored | 5.0 um along WL by 3.1 um along BL |
| 16 rows with their top and bottom margins | 5.0 x 50.8 um |
| write driver and sense amplifier | 5.0 x 19.45 um (3.7 and 15.75 um) |
| precharge and equalizer | 5.0 x 4.5 um |
| column | 5.0 x 74.75 um drawn; 390.9 um2 with the wells that overhang its sides |

BL and BLB run on Metal2 over the whole column, each word line and PCH_B, WDEN and SAE on Metal3
across it, and VSS, VDD and VDDC on Metal4 straps from top to bottom, so each supply is one net
and 16 columns abut into the array. The sense amplifier's input pair is drawn ABBA in one
diffusion with a half dummy at each column edge, the cross-coupled pairs the same way, and the
tail on the axis of symmetry.

![column layout, bottom block on the left](doc/column_layout.png)

The column passes the kit's KLayout DRC deck and LVS against its netlist without wire loads,
and its capacitance extraction holds 129.8 fF of wiring (`signoff run signoff/column.toml`, run
of 2026-12-24). The column_read bench writes 0 and then 1 into its first and last cell and
reads each back through the sense amplifier, on the extracted netlist: all 4 reads are correct
at tt, ss and ff, with 351, 197 and 563 mV of split at sense enable, with SAE a fixed 0.1 ns
after the word line.

`make rules` measures two of the kit's rules on the drawn column with the project's own
script, layout/rules.tcl: the farthest N+ outside an NWell lies 5.52 um from a substrate tie
(LU.b allows 20 um), and none of the 923 pairs of wide metal beside a neighbour is closer than
the wide-metal space (the smallest margin is 0.41 um).

## Quick start

You need the tools of this machine's image (ngspice 45, xschem, Yosys with read_slang, Icarus
Verilog, Tcl with tcllib) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The sequencer's
flow also needs OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME`. `.ci/run` installs
the Debian packages it uses.

Run the main job, the whole macro at typical (tt, 1.2 V, 25 C) writing and reading back the
checkerboard and its inverse:

```
apt-get install -y make tcl tcllib rsync && make checker
```

It builds the netlists, the sequencer's mapping and the d_cosim tester and runs the macro_checker
bench, about 18 min on one core of the yardstick machine (Run times). While it runs it prints each word as the tester reads it (`read word 0: Q =
aaaa`, with `MISMATCH` and the expected value on a wrong one), 32 of them, the first about a
quarter of the way in; at the end, signoff sim's table with `bits_correct` (of 512 reads) and
`bits_written` (storage nodes probed after each write pass). Run the tests, the command that CI
calls:

```
make test
```

It runs the project's own tests (tests/run.tcl), the rule script on the drawn column, `make
seq-bench`, and the `make checker` recipe itself on a two-word case
(tests/cases/checker_short.toml, about 1.5 min), which must print both words as they are read.
`make seq-flow` runs in CI as signoff's seq_flow bench. `make trim`, `make march`, `make
crossings` and `make datasheet-plots` below are not run by `make test`: they take from 11 min
on 2 cores (`make crossings`) to hours (`make trim`), and `make datasheet-plots` reads the run
folder of `make trim`.

`make seq-bench` runs the sequencer's bench and reset test, and `make seq-flow` places and
routes the sequencer and prints its slack (doc/sequencer.md).

Runs too long for CI write their records into records/: `make trim` (the production trim at
every process corner, with March C- at each chosen code, about 80 min on 5 cores), `make march
CORNER=ss` (March C- on the whole macro at one corner, about 31 to 38 min on one core) and `make
crossings` (each block's shortest bench at the crossed corners, about 11 min on 2 cores).

`make datasheet-plots`, after `make trim`, runs the simulations behind the datasheet's plots and
draws them into doc/ with matplotlib (`python3 -m pip install matplotlib`, or `PYTHON=` a Python
that has it; the layout plot uses the klayout module of `$PYTHON_EXE`).

## Sign-off

The project is judged by `signoff`, the machine's sign-off command (`signoff help`), which this
project needs and does not contain. CI runs `signoff run` whole on each configuration in
signoff/: signoff/clinch.toml for the macro and signoff/column.toml for the drawn column. Only
a last line of SIGNOFF PASS is signed off.

In the CI run of commit 7216d9f (2026-12-26) on a clean clone, both last lines are SIGNOFF PASS. The column
passes DRC, LVS, extraction, the row column_function at tt, ss and ff and its planted layout
fault. The macro passes the lock, rebuilt, spec (all 18 rows, with the project's own rows
model_split, model_split_at_code and words_kept) and faults checks; its three planted faults (a
Schmitt stack at half width, RD registered on the falling edge, the word-line driver drawn
narrow) each fail their row (the word-line driver fault fails model_split_at_code, which the
short bench model_split holds).

What is not met or not built yet is listed in signoff/pending, which CI prints.

## Run times

Each bench run uses one core (ngspice with one thread). Times are those of the CI run of commit
7216d9f (2026-12-26) on a clean clone, on a machine with 8 cores (`nproc` 8), one run's folder
from its first to its last write (`tclsh scripts/run_times.tcl build/signoff/clinch/spec
build/signoff/clinch/faults build/signoff/column`). That machine also ran the last corner of
`make trim` during the run (two read_path seeds, then March C-, one or two ngspice), so every
time below is high: the machine's yardstick, macro_checker at ss, 1.08 V, -40 C, whose deck did
not change, took 1284 s against 1000 s in the CI run of commit 3df4e1d on a quiet machine. The
whole `.ci/run` (install, build, 77 tests, both `signoff run`s, the pending list) took 44.2 min
by the clock (2652 s). Its bench runs add up to 291.0 core-minutes, the three faults to 3.8 (the
word-line driver fault reruns the bench model_split), the column's configuration to 0.7: 295.4
core-minutes by the folders. Scaled by the yardstick's 1.28, about 231 core-minutes on a quiet
machine, against 241.8 (3df4e1d) and 225.4 (266fad8) before. A later clean-clone CI run of commit 2f986a1 (generator
clean-ups, the same netlists), with no other work on the machine, took 44.6 min (2678 s) and
290.0 core-minutes, the yardstick 1247 s and the reset bench 4.0 and 4.2 min; this machine was
as slow alone as with the trim beside it, so the quiet estimate above is not borne out.
The latest clean-clone CI run, of commit a41174c (2026-12-26, documents only, the same decks),
with no other work on the machine, took 52.2 min (3132 s): spec 2665 s, faults 302 s, 337.3
core-minutes by the folders; macro_checker 22.4 to 24.1 min a run, read_path 292 to 571 s,
reset 4.9 and 5.9 min, supply_current 10.4 min, the word-line driver fault 5.0 min. Its
yardstick took 1400 s, 1.12 times that of 2f986a1; no deck changed, so the difference is the
machine's speed. The table below stays that of 7216d9f.

The reset bench (words_kept, design review B1) is new in the run of 7216d9f: 3.9 and 4.1 min at ss and ff,
8.0 core-minutes as measured, about 6 on a quiet machine. It was timed at its slowest corner
before it went in (ff, 1.32 V, -40 C: 295 s on a loaded machine, records/reset.md) and is not
paid for by a saving yet (pending, ci_core_minutes). The model's periphery deck now times three
reads, 81 s against 56 s a run. At 44.2 to 52.2 min as measured, a
machine 1.8 times slower lands the run in about 80 to 94 min of CI's 120.

The wall time came down from 51.1 min earlier because signoff starts runs in the order of the
rows, listed longest run first, so the six macro_checker runs start at once and the faults no
longer wait on a late one. This is past the 100 core-minutes that the cost-of-proof work aims
at (pending, ci_core_minutes). Two benches hold 251 of the 295 core-minutes: macro_checker, six
runs of 20.1 to 21.6 min (126.2), and read_path, twenty runs of 275 to 527 s (124.4). Each of
their time points costs 80 to 100 ms, nearly all of it the evaluation of about 3,700 PSP
transistors. read_path's step is the one its figures need (records/read_convergence.md);
macro_checker steps at tran's 100 ps bound, and a finer step over its reads, which its SAE
timing needs, costs a fifth more or more (pending, checker_sae_timing;
records/checker_convergence.md). The cuts that were taken earlier are in records/ci_cost.md.

| bench | condition | time a run |
|---|---|---|
| macro_checker (extracted column) | tt, 1.2 V, 25 C | 21.5 min |
| | ss, 1.08 V, -40 C | 21.4 min |
| | ff, 1.32 V, -40 C | 21.6 min |
| | sf, 1.08 V, -40 C | 21.0 min |
| | fs, 1.32 V, 125 C | 20.1 min |
| | ss, 1.0 V, -40 C (stretch row) | 20.6 min |
| read_path (extracted column, converged step) | tt at 1.08 and 1.32 V, -40 and 125 C | 331 to 422 s |
| | ss, the same four ends | 357 to 527 s |
| | ff, the same four ends | 275 to 357 s |
| | sf, the same four ends | 315 to 412 s |
| | fs, the same four ends | 333 to 437 s |
| reset (whole macro, four cut accesses) | ss, 1.08 V, -40 C and ff, 1.32 V, -40 C | 3.9 and 4.1 min |
| hold_leak | ff, 1.32 V, 125 C | 0.8 min |
| supply_current | tt, 1.2 V, 25 C | 9.3 min |
| sa_offset | tt, 40 samples | 5.2 min in all |
| model_vs_column (four decks, read_path with the extracted column, Icarus) | tt | 11.9 min |
| model_split (three block decks and the model in Icarus) | tt | 3.9 min |
| snm | five corners at 1.08 V, and 40 samples at tt | 1 s or less each, 16 s in all |
| retention | 40 samples at tt, 0.8 V hold supply | 1 s or less each, 12 s in all |
| seq_bench (Icarus) | no corners | 1 s or less |
| seq_flow (OpenROAD flow, synthesis to routing and timing) | no corners | 44 s |
| faults: word-line driver narrow (model_split again) | tt | 3.8 min |
| faults: Schmitt stack, RD on the falling edge | snm, seq_bench | 1 s each |
| column_read (signoff/column.toml, extracted column) | tt, ss, ff | 14 to 15 s each |
| column configuration: DRC, LVS, extraction, layout fault | | 1 to 6 s each |
| sum | | 295.4 core-minutes (on the shared machine) |

The spec check took 38.2 min (2290 s) of the wall, about the bench runs' 291 core-minutes over 8
cores, and the faults 3.9 min after it.
Design review M2 timed macro_checker on the extracted column before it went in: 14.0 min at ss,
1.08 V, -40 C on one core while other runs shared the machine, as fast as the schematic column
(13.4 to 16.8 min in the first cut),
so the whole macro under d_cosim and read_path hold the extracted column. hold_leak and
supply_current keep the schematic column with loads from the drawn cell, because the
specification sets their rows on the schematic.

Not in CI: `make march` at one corner takes 30.7 to 32.9 min on one core (records/march_*.txt,
five corners in parallel), 37.9 min with the extracted column at tt while sharing the machine;
`make crossings` took 11.3 min on 2 cores.
`make trim` took 108 min on 5 cores (76.6 to 107.8 min a corner, records/trim.md),
and writes trim/codes.csv, trim/codes.sp and records/trim.md.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf schematics; `make netlists` writes build/netlist/*.spice |
| spice/ | levels above the leaves: st8t_cell, column and array (typed out by scripts/gen_levels.tcl), clinch_core, clinch_array |
| rtl/ | the access sequencer in SystemVerilog |
| model/ | the real-number model of the macro (doc/model.md) |
| flow/seq/ | the sequencer's OpenROAD flow configuration, SDC and timing script |
| benches/ | ngspice decks that signoff runs, the pattern tester for d_cosim |
| trim/ | trim codes per process corner; codes.sp is written by scripts/write_codes.tcl from codes.csv |
| scripts/ | synthesis and netlisting of the sequencer, generators, plots |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's own tests (tests/run.tcl), their cases, and the design-review patches in tests/review/ |
| doc/ | the macro's datasheet (doc/datasheet.md), the design review and its table of tests and results, datasheets of the blocks, design notes, plots |
| records/ | results of make targets too long for CI, each with the run that made it |
