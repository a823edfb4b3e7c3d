Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and
who read only the requirements and the plan. Each finding below was worked through a concrete
case, and the plan was fixed before design started. A second round of cases, read from the
plan and the specification without simulation, followed once the first circuits existed.
The test or run that covers each finding, with its result, is in the table of review tests
and results.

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
     - RD and WR are flops of their own, so they settle one XOR ahead of ACC. The routed
       netlist's data-to-data checks (AQ, DQ, RD and WR settled before ACC rises, at both
       corners) belong to the sequencer's flow script, which is not built yet.
     - The flow script's checks are on the pending list; read_path runs the mapped sequencer
       as transistors.
