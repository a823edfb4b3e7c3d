Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and
who read only the requirements and the plan. Each finding below was worked through a concrete
case, and the plan was fixed before design started. A second round of cases, read from the
plan and the specification without simulation, followed once the first circuits existed.
A third round (M1 to M6) read the plan's sections for the drawn column, the trim, the model,
the sequencer's flow, CI time and the supply budget, after the first cut had landed. The test
or run that covers each finding, with its result, is in the section Tests and results.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At an address change ACC could rise before the address flops settle, so the old row's
       word line pulses with the precharge off and costs 30 to 75 mV of the next split. An old
       RD overlapping a new ACC pulses SAE in a write. Worst at ff, cold.
     - High
     - ACC from a rise toggle XORed with a fall copy. WLEN passes a replica of the predecoder.
       The sequencer runs as transistors in read_path. ff moved to -40 C.
     - read_path reads W0 after W15 at every corner and prints the peak of every unaddressed
       word line (wl_glitch_mv).
   * - R2
     - Write all, read all, write the inverse, read all cannot see two same-parity rows aliased
       by a fault on A1 to A3.
     - Medium
     - The 512 reads run in march order.
     - Planted decoder alias on A[2] scores 384 of 512 (Icarus tester test, and a macro_checker
       copy at tt).
   * - R3
     - A split taken as min(BL - BLB) passes a wrong-way read 0; the first read only moves
       latches that powered up the other way; a failed measure keeps its old value.
     - High
     - Split signed toward the stored data, a priming read of the inverse, the last two reads
       timed, and any failed measure fails the run.
     - A copy with the sense inputs swapped prints a negative split and fails.
   * - R4
     - The sequencer in d_cosim draws no current, a quarter of the supply limit unaccounted.
     - Medium
     - 70 uA budget line; sequencer mapped to sg13g2_stdcell and simulated as transistors in
       supply_current, hold_leak and read_path.
     - supply_current with and without the sequencer netlist.
   * - R5
     - The write driver could write one value only.
     - High
     - Ports WDEN D BL BLB VDD VSS with an inverter for D.
     - read_path writes 0000 and FFFF; column LVS at milestone 2.
   * - R6
     - hold_leak never read, so the output latches could sit at mid-rail and draw crowbar
       current.
     - High
     - A read before the clock stops; every Q and storage node within 5% of a rail or the run
       fails.
     - hold_leak with the output latch started at mid-rail, with and without the read.
   * - R7
     - The trim picked its code on a different deck from the row that judges it, and with the
       line started at WLEN every code gave three times 90 mV.
     - High
     - The trim searches on the read_path deck; the delay line starts at ACC beside the word
       line path, taps one non-inverting pair apart.
     - Table of split_mv against TRIM.
   * - R8
     - Whole-macro benches at every corner could pass CI's 30 minutes.
     - Medium
     - Each bench's time measured and written in the README; faults aimed at short benches.
     - Timed single-core runs, README.
   * - R9
     - The SNM bench needs the loop opened, which a cell leaf forbids, and .ic does nothing
       in .dc, so both states could be one.
     - High
     - The cell is two half leaves, opened in the bench; each state set by .nodeset and checked
       at zero noise.
     - snm with the state seeds swapped; a copy with one seed for both states fails its check.
   * - R10
     - TRIM = 0 as the fastest code makes an unprogrammed pin the failing value; a TRIM change
       mid-read gives a runt SAE.
     - Medium
     - 0 is the slowest code; TRIM changes only while CLK and EN are low.
     - macro_checker at tt with TRIM = 0.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - RD was EN and not WE after the flops, one gate late like ACC's XOR. In a read followed
       by a write, a late RD overlaps the new ACC, DL_IN pulses and SAE can fire in the write;
       a late AQ opens the old row. Slack rows time paths to the clock, not outputs against
       each other.
     - High
     - RD and WR are flops of their own, so they settle one XOR ahead of ACC. The sequencer's
       flow script checks on the routed netlist, at both corners, that AQ, DQ, RD and WR settle
       before ACC rises, and folds the margin into the setup slack.
     - seq_flow's order check; read_path runs the mapped sequencer as transistors.

Milestone 2 and 3 sections
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Taps of 30 ps cannot give steps of 60 mV or less: the split slews up to 5.3 mV/ps at ff,
       so with the first cut's taps (one loaded pair, about 100 ps at ss) one code moved the
       split by 170 to 250 mV and code 6 was chosen everywhere: the trim did nothing.
     - High
     - Each tap one lightly loaded pair; steps of 70 to 130 mV accepted; the line's base delay
       puts the 90 mV crossing at tt between codes 3 and 5; code 0 reads at every corner.
     - Split against every TRIM at tt, ss and ff.
   * - M2
     - 60 minutes on 8 cores is past CI's 120 minutes on 2 cores; with extraction the run
       reaches about 210 core-minutes.
     - Medium
     - 200 core-minutes for the whole .ci/run; the extracted column timed before it goes in;
       benches set on the schematic keep a schematic column with loads from the drawn cell.
     - Each bench's time at each corner and the whole run's core-minutes, in the README.
   * - M3
     - The model's split equation gives about 70 mV where the transistors give 4 to 18 mV, and
       the 15% access row cannot see it.
     - Medium
     - A split with a turn-on time fitted on the extracted column; the model's split error held
       to a row of the project's own.
     - model_vs_column (doc/model.md).
   * - M4
     - The supplies run only as horizontal Metal1 rails, so within one column VDD is two nets
       and VDDC about nine.
     - High
     - Each supply joined vertically over the whole column.
     - Column LVS with the supplies as single ports.
   * - M5
     - Extraction writes fixed wire capacitors, while the kit scales them by 1.1 at wcs: a code
       chosen at 90 to 93 mV is 86 to 89 mV with wcs wiring.
     - Medium
     - The trim scales the extracted wire capacitors by the corner's factor before it searches.
     - Milestone 3 (make trim is not built yet).
   * - M6
     - The estimated loads assumed a smaller cell than the one drawn, about 7 uA more, 285
       against 300 uA, with ctrl and the delay line already twice their budget lines.
     - Medium
     - ctrl's current found by net and cut, with the delay line, to 30 uA together; estimated
       loads follow the drawn cell.
     - supply_current at tt with each block on its own supply, before and after.

Review of the landed macro (D1 to D17) and of the plan after the milestones (B1 to B5)
--------------------------------------------------------------------------------------

After both configurations ended in SIGNOFF PASS, three reviewers read the netlists, benches,
layout scripts, model, trim and records side by side and ran short single-core simulations
(D1 to D15); one more read the plan's section for the work after the milestones with the
landed figures, by hand arithmetic (B1 to B5). The plan takes them in four steps: the cost of
proof first (Step 0: M2, B5), then the sense timing (Step 1: D2, D3, D7 to D14, B1), the
retention mode in a column that tiles (Step 2: D1, D4 to D6, B2 to B4) and the whole core
drawn (Step 3: D15). A later review of the read benches' time step (D16) was taken before
Step 1, one of the documents' conditions (D17) after it. Step 0, D16, D17 and the sense timing
of Step 1 (D2, D3, D7 to D9, D14, B1) are built, D3's record is not yet complete; every other finding here is open, and its test is named where the
step that builds it will run it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The column passes DRC alone, not beside a copy or a mirrored copy.
     - Edge shapes to the edge or half a space inside; a three-column array in column.toml.
     - Open (Step 2): DRC of the array in signoff/column.toml.
   * - D2
     - RST_N 0.18 ns after the clock in a read fires SAE with no word line.
     - DL_IN from the word-line enable path; SAE held until ACC falls; the model's Q unknown.
     - Built (Step 1): the reset bench at ss and ff (words_kept); seq_bench's sweep of RST_N.
   * - D3
     - Mismatch at fs, 1.08 V, -40 C, code 4: worst of five seeds 47.4 mV.
     - The trim's 10-seed guard at the thinnest end.
     - Built (Step 1), not yet recorded at every corner: make trim's record (pending,
       trim_mismatch_guard).
   * - D4, D5, D6
     - The sense pair's fingers and routes are not symmetric; Q runs beside BLB.
     - Symmetric diffusions and routes; Q away from the bit lines.
     - Open (Step 2): sa_offset_drawn; the extracted capacitances.
   * - D7
     - The word line stays on 0.7 ns after SAE.
     - SAE ends the word line within 0.2 ns at ss.
     - Built (Step 1): periph_timing's t_wl_off at ss; supply_current.
   * - D8, D9, D10
     - March C- never at the thinnest end; an unfinished run counted as a failing code; codes.csv
       indices unchecked.
     - March C- at the thinnest end; an error stops the corner; indices checked.
     - D8 and D9 built (Step 1): make trim and its test cases in tests/cases/. D10 open (the
       benches and scripts issue).
   * - D11
     - The flow's setup and hold figures each from one corner only.
     - Each figure the worst over both corners.
     - Open (Step 1): seq_flow.
   * - D12
     - sa_offset's inputs through 27 kOhm and its SAE from one buffer.
     - Floating inputs, the macro's SAE driver and load, ss as a record.
     - Open (Step 1): sa_offset.
   * - D13
     - mismatch_cold_op's operating point fails with the sparse solver too.
     - Power-up transient with .ic, or a .nodeset; the pending reason corrected.
     - Open (Step 1): read_path with mismatch at ss.
   * - D14
     - seq_bench runs the model at TRIM = 4 with its typed-in defaults.
     - The tt code from trim/codes.sp.
     - Built with Step 1, as the new sense timing leaves code 4 no split in the model:
       seq_bench.
   * - D15
     - 16 separate column copies: the coupling between neighbouring bit lines is simulated nowhere.
     - The whole core drawn and extracted as one leaf.
     - Open (Step 3): core_read and read_path on the extracted core.
   * - D16
     - read_path's split at SAE was not converged at its 20 ps grid: 94.5 mV at ff, 1.08 V,
       -40 C, code 4, against 83.2 mV at 2.5 ps, and 91.2 against 87.8 mV at fs, so the trim
       kept code 4 at ff and fs on splits that the transistors do not give.
     - Every figure read off a fast edge within 1 mV and 1 ps of the same deck at half its
       step, at the thinnest ends; the cheapest such deck in CI; the codes decided again with
       both wirings.
     - Built: see D16 under Tests and results.
   * - D17
     - The supply current holds only on its bench's pattern, and the split figures omit the
       WLEN wire; the documents said neither.
     - README and datasheet name the pattern, a costlier one, and the omitted wire.
     - None: documents only.
   * - B1
     - A reset in a write pulses word line 0 onto the written bit lines.
     - Buffered RST_N closes WLEN and WDEN in one gate before AQ moves.
     - Built (Step 1): the reset bench, words_kept.
   * - B2, B3, B4
     - Waking from retention: header inrush, floating Q pins, a dwell too short to move VDDC.
     - Trickle header, Q on VDD through a NOR2, retention_data starting in retention.
     - Open (Step 2): the retention benches.
   * - B5
     - The new benches add at least 45 core-minutes to 198, past CI's 120 minutes on 2 cores.
     - Each step pays for its benches first; the whole run cut before they come.
     - Step 0, the cost of proof: see M2, B5 under Tests and results; the whole run is not yet
       within 100 core-minutes (pending, ci_core_minutes).

Tests and results
-----------------

For each finding, the test or run that shows the case and the fix holding, its result, and the
run that made it. Review runs apply a patch from tests/review/ to a copy of the tree with
``scripts/review_case.sh CASE BENCH [options]``; the product itself carries no switch for them.
Runs are of 2026-12-24. A run named ``signoff sim ... read_path`` holds the extracted column
(``signoff sim signoff/clinch.toml read_path``, every corner and both supply and temperature ends,
trim code 4, in build/verify of the lead's checkout).

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Test or run
     - Result
     - Run
   * - R1
     - read_path reads W0 right after W15 (every bit changes) with the sequencer as transistors,
       and prints the peak of every unaddressed word line (wl_glitch_mv).
     - All 20 runs on the extracted column read correctly. With the first windows, the
       figure reached 216 mV at ss, 1.08 V, -40 C; a run with every word line written out
       showed the tail of W0's own write, not an unaddressed row, and the windows now open
       3 ns after the clock falls: 14.0 mV in that run. Highest in the other 18 runs, with the first windows: 21.5 mV (ff,
       1.32 V, 125 C).
     - ``signoff sim signoff/clinch.toml read_path``; the run by hand is in the design notes
       (Benches and simulation).
   * - R2
     - Tester on an ideal memory with A[2] on both high predecoder inputs (Icarus); the same
       alias planted in the macro's decoder, run through macro_checker.
     - 384 of 512 in both; the clean macro scores 512 (first cut).
     - ``make test`` (tester_checkerboard_sees_a2_alias); ``scripts/review_case.sh
       r2_decoder_alias macro_checker --corner tt --at vdd=1.2 --at temp=25``
   * - R3
     - Sense inputs swapped in every column (the schematic column with estimated loads),
       read_path on a copy whose array is that column.
     - The run fails, as it must: every Q switches the wrong way, each did not rise in the read
       of W15 and fell outside the cycle of the read of W0. The split is taken on the bit
       lines, which the swap does not touch; the Q checks are what catch it.
     - ``scripts/review_case.sh r3_sense_swapped read_path --corner tt --at vdd=1.2 --at
       temp=25``
   * - R4
     - supply_current with the sequencer on a supply of its own.
     - 191.3 uA without the sequencer and 87.0 uA for it, 278.3 uA in all (first cut). A copy
       with a 0 V source in series with the sequencer's supply did not finish within the
       bench's 30-minute time-out in two runs; it stays listed in signoff/pending. The
       breakdown after the repairs is under M6.
     - ``scripts/review_case.sh r4_sequencer_apart supply_current``
   * - R5
     - read_path writes 0000 and FFFF and reads both back; the column's LVS; column_read writes
       0 and then 1 into the first and the last cell of the extracted column.
     - Both values read back in all 20 runs; the column passes LVS against its netlist, which
       holds the write driver with its inverter for D; column_read reads 4 of 4 at tt, ss and ff.
     - ``signoff sim signoff/clinch.toml read_path``; ``signoff run signoff/column.toml``
   * - R6
     - hold_leak with each block on its own supply, with and without the read before the clock
       stops (output latches started at mid-rail).
     - With the read 38.2 nA per bit, without it 40.6 nA per bit. The first cut's 22.5 and 35.8
       were not leakage: the address and data pins toggled through the leakage window, with
       edges at its two ends, and the sequencer's input stages charged its supply (+1706.7 nA
       without the read, -1591.3 nA with it) while every other block agreed within 6%. With
       the pins held, the runs differ by 2.4 nA per bit, the state-dependent leakage of the
       sequencer's flops and of the decoder. The latches left mid-rail in both runs, so the
       crowbar case did not reproduce.
     - ``scripts/review_case.sh r6_blocks_apart hold_leak``; records/hold_leak_blocks.md
   * - R7, M1
     - split_mv against every TRIM code on the read_path deck, extracted column, at tt
       (1.2 V, 25 C), ss (1.08 V, -40 C) and ff (1.32 V, -40 C).
     - One code moves the split by 98 to 138 mV between codes 2 and 5 and SAE by 19 to 101 ps;
       the 90 mV crossing at tt lies between codes 4 and 5; code 0 reads at tt, ss, ff, sf and
       fs. Code 4 was chosen at every corner: 93.7 to 165.6 mV over the 20 ends. These runs
       were made before read_path bounded its step over the timed reads, and their splits
       read high (63 mV at ss, code 4); make trim, on the converged deck, chose code 3 at every
       corner (records/trim.md, under M5 and D16).
     - records/trim_sweep.md, with its commands
   * - R8, M2
     - Bench times, one core a run; macro_checker and read_path at ss timed once on one core
       with the extracted column.
     - macro_checker on the extracted column at ss, 1.08 V, -40 C: 14.0 min on one core,
       512 of 512 (a copy of the tree, tests/review/m2_checker_extracted.patch at commit
       6c43085, while other runs shared the machine), as fast as the schematic column, so the
       whole macro under d_cosim now holds the extracted column; hold_leak and supply_current
       keep the schematic column with loads from the drawn cell. CI run of 2026-12-24 on a clean
       clone: 28.4 min on 8 cores, bench runs 144.8 core-minutes (macro_checker 13.2 to 15.8 min
       a run, read_path 98 to 136 s), about 146 core-minutes in all, within 200.
     - README, Run times
   * - M2, B5
     - Step 0, the cost of proof: where each bench's time goes (operating point, transient by
       phase, time points, Newton iterations), and each speed-up against the deck it replaces
       at the corner where its figure is thinnest.
     - Profiles at each bench's slowest or thinnest corner: read_path spends 61% of a run in its
       grid, whose breakpoints step at 4.5 ps; no operating point costs more than 19 s; hold_leak
       spent 79% writing the data that it holds. Taken: read_path's grid ends past the last Q
       (figures within 0.1 ps and 0.09 mV at fs, 1.08 V, -40 C and ss, 1.08 V, 125 C), hold_leak
       from the held state by .ic (36.173 against 36.183 nA), supply_current at a 250 ps bound
       (273.8 against 273.0 uA). macro_checker: its interval from the word line's rise to SAE's
       is 39.6 ps long at ss and 8.7 ps at fs against a 10 ps reference; only a 20 ps grid over
       every read holds it within 5 ps, at a fifth more time, so it stays at tran's 100 ps bound
       and the gap is pending (checker_sae_timing). The WLEN fault stays on model_vs_column: no
       shorter deck prints a figure that the slip fails. CI run of commit 656de9a: both
       configurations SIGNOFF PASS with the figures of before within those tolerances, 51.1 min
       on 8 cores, 222.8 core-minutes, past the 100 aimed at and the 200 of M2 on this machine
       (pending, ci_core_minutes); macro_checker and read_path hold 185 of them.
     - records/ci_cost.md, with its commands (``tclsh scripts/profile_run.tcl``, ``tclsh
       scripts/run_variant.tcl``); CI run of 2026-12-25 on a clean clone (README, Run times)
   * - D16
     - read_path at its thinnest ends (ff and fs, 1.08 V, -40 C, codes 4 and 3; ss, 1.08 V,
       125 C, code 3) at a grid of 20, 10, 5 and 2.5 ps, and each cheaper deck against the
       converged figures; the model's block decks at their step, half and a quarter;
       macro_checker's last read at 10 and 5 ps; make trim again on the deck taken, each code
       with both wirings.
     - The 20 ps grid read the split 11.2 mV high at ff and 3.4 mV at fs (94.5 and 91.2 against
       83.2 and 87.8 mV at 2.5 ps); a 5 ps grid is converged. read_path now bounds its step with
       three sines across capacitors, within 0.7 mV and 0.63 ps of the 2.5 ps grid at every
       case and within 0.46 mV and 0.41 ps of its own half step, for 1.3 to 1.9 times the old
       grid's points. The block decks' 10 ps step was 2.2 ps and 4.4 mV off; their sine windows
       are within 1 ps and 1 mV, in 263 against 394 s. macro_checker's interval is 39.6 ps long
       at ss against a converged 157.7 ps, and no deck holds 5 ps at about its cost (pending,
       checker_sae_timing). make trim chose code 3 at every corner; code 4 fails at ff (83.6 mV)
       and fs (88.0 mV). CI run of commit 3df4e1d on a clean clone: both
       configurations SIGNOFF PASS, bitline_split 171.5 mV (sf, 1.08 V, 125 C, code 3),
       read_access 2.326 ns, model_split 14.4%, model_split_at_code 190.8 mV; 38.0 min on 8
       cores with the rows longest run first, 241.8 core-minutes (pending, ci_core_minutes).
     - records/read_convergence.md, records/model_convergence.md,
       records/checker_convergence.md, records/trim.md, with their commands; CI run of commit
       3df4e1d, 2026-12-25 (README, Results and Run times)
   * - D2, B1
     - The reset bench (benches/reset.sp): the whole macro with the sequencer as transistors,
       four accesses cut by RST_N (after SAE, 0.2 ns after CLK, between the word line and SAE,
       and 2 ns into a write), the peaks of the unaddressed word lines and all 16 words on the
       storage nodes; run on the ctrl of before and of now, at ss and ff, both temperature
       ends. seq_bench sweeps RST_N over 54 reads and 54 writes of the model.
     - Before: in the cut write AQ cleared 0.35 to 0.86 ns before WLEN fell and word line 0
       rose to the supply (1096 to 1338 mV) onto the written bit lines; at ff, SAE fired with
       no word line after the 0.2 ns cut. No word was lost at these ends. Now: WLEN falls 0.058
       to 0.169 ns before AQ moves, no unaddressed word line passes 3.8 mV, SAE does not fire
       after the 0.2 ns cut, and words_kept is 16 at all four ends. seq_bench: no failure;
       Q unknown after 15 of the cut reads, the word unknown after 49 of the cut writes.
     - records/reset.md, with its commands; ``make seq-bench`` (doc/sequencer.md), runs of
       2026-12-26; the row words_kept in the CI run of commit 7216d9f: 16 at ss, 1.08 V, -40 C
       and ff, 1.32 V, -40 C, highest unaddressed word line 1.7 and 3.4 mV
   * - D7
     - periph_timing: SAE's rise to the selected word line's fall, worst of three reads, at
       the seven corners of doc/periphery.md; supply_current at tt.
     - 1.01 ns at ss, 1.08 V, -40 C before (a probe deck on periph_timing's netlist); now 0.191
       ns there, 0.190 ns at ss, 125 C and 0.080 to 0.151 ns elsewhere. supply_current went from
       273.8 to 286.3 uA (tt, code 3, CI run of commit 7216d9f): the wider pull-ups that end the word line load WLEN more
       than the shorter bit-line swing saves (pending, review_m6_current).
     - ``signoff sim signoff/clinch.toml periph_timing`` and ``... supply_current --corner tt``,
       runs of 2026-12-26
   * - D3, D8, D9
     - make trim with the 10-seed guard at each corner's thinnest end, March C- there, and an
       error that stops the corner; the trim's test cases in tests/cases/ (trim_*), run by
       ``make test``.
     - On the new sense timing code 4 passed the nominal search at every corner (smallest
       148.6 mV, sf, 1.08 V, -40 C). The guard then found seed 4 at 89.4 mV at tt and 89.9 mV
       at sf, and seed 2 at 88.2 mV at ss, and stepped those corners to code 3. Seed 1 at ff
       and fs and seed 5 at tt, code 3 (timestep too small on the clock net), and seed 3 at ss
       (no operating point) could not finish, and each stopped its corner, as D9 requires; the
       codes were not rewritten. sf recorded code 3: worst of 10 seeds 179.9 mV, beside the
       sense amplifier's abs(mean) + 6 sigma of 54.2 mV there, every read correct, March C-
       1280 of 1280 at 1.08 V, -40 C. The tests pass.
     - records/trim_guard_run.md (make trim of 2026-12-26); pending, trim_mismatch_guard
   * - R9
     - snm with the state seeds swapped; a copy with one seed for both states.
     - Swapped order: 252.6 mV, as the nominal run; one seed: the run fails with "state 0 not
       held at zero noise" (first cut; after the half cells were redrawn snm gave 252.6 mV).
     - ``scripts/review_case.sh r9_seeds_swapped snm --corner tt --samples 0``, ``...
       r9_one_seed snm --corner tt --samples 0``
   * - R10
     - TRIM = 0 on the whole macro.
     - macro_checker at tt with TRIM = 0: 512 of 512 (first cut). read_path with code 0 on the
       extracted column reads at tt, ss and ff at their own supply and temperature and at sf
       and fs at 1.08 V, 125 C.
     - ``scripts/review_case.sh r10_trim_zero macro_checker --corner tt --at vdd=1.2 --at
       temp=25``; records/trim_sweep.md
   * - S1
     - seq_flow: the stock OpenROAD flow on rtl/seq.sv at the slow and fast corners with a 5%
       derate; ACC's earliest rise (early derate) against the latest of AQ, DQ, RD and WR (late
       derate) on the routed, extracted netlist.
     - ACC rises 52 ps after the last of the others at slow (0.898 against 0.846 ns) and 24 ps
       at fast (0.372 against 0.348 ns); setup_slack_ns takes the 24 ps, the worst of every
       check (setup 0.950 ns at slow). Hold 0.142 ns, no routing violation.
     - ``signoff sim signoff/clinch.toml seq_flow``, run of 2026-12-24 in a working copy;
       doc/sequencer.md
   * - M3
     - model_vs_column at tt with both errors; a copy of the model with the old equation.
     - At code 3 the model's split is 198.8 mV against read_path's 225.1 (split_error_pct
       11.7, row model_split at most 25) and its access time 1.456 against 1.434 ns (1.5%).
       The copy with the old equation (I_read 82.7 uA, C_BL 14.0 fF) gives 521.4 mV, an
       error of 131.7%, and fails model_split while its access error is 3.7%.
     - CI run of 2026-12-25 (``signoff run signoff/clinch.toml``); the copy with
       ``signoff sim signoff/clinch.toml model_vs_column --corner tt -j 1`` and
       tests/review/m3_old_split.patch, run of 2026-12-25 with the same codes
   * - M4
     - Column LVS with VDD, VDDC and VSS as single ports.
     - The column passes LVS with each supply one port, joined over the column by Metal4
       straps; the layout fault (a via left out of the bit line) fails LVS as planted.
     - ``signoff run signoff/column.toml``
   * - M5
     - The trim record with each corner's split at the chosen code, nominal and scaled wiring.
     - On the converged read deck (D16), ss (wiring 1.1) at code 3: 165.7 mV scaled against
       180.3 nominal at its thinnest end (1.08 V, 125 C), 8% lower, twice the review's estimate
       of 4%. ff (wiring 0.9) at code 3: 211.1 mV scaled against 193.9 nominal; at code 4 the
       scaled wiring passed where the nominal failed (83.6 mV at 1.08 V, -40 C), so a code now
       passes only with both. tt, sf and fs have a factor of 1.0. Codes: 3 at every corner;
       the smallest split of all is 171.5 mV at sf, 1.08 V, 125 C. The run of before, on the
       unconverged 20 ps grid, chose code 4 at ff and fs (91.2 mV at fs); a first run, before
       read_path bounded its step, chose code 4 everywhere on splits that read high
       (records/trim_first_run.md).
     - ``make trim``; records/trim.md
   * - M6
     - supply_current at tt with each block on its own supply, before and after the repairs.
     - Before (first cut): sequencer 87.0, columns 117.5, ctrl 42.3, delay line 19.2, decoder
       9.3, cells 3.0 uA, 278.3 in all. After: sequencer 85.0, columns 133.7, ctrl 26.0, delay
       line 12.8, decoder 9.9, cells 7.9 uA, 275.3 in all. ctrl and the delay line fell by 22.7
       uA but stay 8.8 uA above the 30 uA aimed for, 26.1 uA of it driving the column's control
       lines; with the drawn cell's loads the columns and cells rose by 21.1 uA, so the macro
       misses the review's 255 uA by 20.3 uA while meeting the specification's 300. Listed in
       signoff/pending (review_m6_current).
     - ``scripts/review_case.sh m6_blocks_apart supply_current --corner tt -j 1``;
       records/supply_breakdown.md
