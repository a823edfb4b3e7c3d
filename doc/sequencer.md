# Sequencer

The sequencer samples the macro's pins on the rising edge of CLK and starts each access. It is
synthesisable SystemVerilog (`rtl/seq.sv`), mapped onto sg13g2_stdcell for the transistor
benches and placed and routed by the stock OpenROAD flow to time it.

Every output comes from a flop that is reset asynchronously by RST_N. ACC is the XOR of a flop
that toggles on each enabled rise and a flop on the falling edge that copies it, so ACC is high
from an enabled rise to the next fall and never glitches. ACC passes one XOR more than AQ, DQ,
RD and WR, so it rises after them (design review R1).

## Pins

| pin | dir | function |
|---|---|---|
| clk | in | CLK; the rise samples the pins, the fall ends the access |
| rst_n | in | asynchronous reset, active low; clears every flop |
| en, we | in | access this cycle; 1 = write, 0 = read |
| a[3:0], d[15:0] | in | address and write data |
| acc | out | high from an enabled rise to the next fall |
| rd, wr | out | kind of the last access, held until the next rise |
| aq[3:0], dq[15:0] | out | address and data of the last access, held while EN is low |

## Timing

The routed block is timed with OpenSTA on OpenRCX extraction, wiring scaled by 1.1 at the slow
corner and 0.9 at the fast one, with a clock of 10 ns, a 5% derate early and late, 0.2 ns of
setup and 0.05 ns of hold uncertainty. Inputs arrive 0.1 to 2.0 ns after the rise through a
sg13g2_buf_4, and every output drives 20 fF and must settle within 2 ns of the edge that
launches it.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack, every check | 0.950 ns | 1.566 ns |
| worst hold slack, every check | 0.414 ns | 0.142 ns |
| ACC's earliest rise after CLK | 0.898 ns | 0.372 ns |
| latest of AQ, DQ, RD and WR after CLK | 0.846 ns | 0.348 ns |
| ACC rises after the others by | 0.052 ns | 0.024 ns |

The order check takes ACC's earliest rise with the early derate against the latest of the other
outputs with the late derate, so it gets no credit for their common clock path. Its 24 ps at the
fast corner is the thinnest margin of the block, and it is folded into `setup_slack_ns`. The
block holds 52 cells after synthesis (24 flops) and 130 after clock tree and repair. Detailed
routing ends with no violation.

## Verification

`scripts/seq_bench.sh model/clinch_array.sv` runs two Icarus simulations, and signoff runs it as
the seq_bench command bench.

The first (`benches/seq_bench.sv`) drives the macro's model, which holds the sequencer, with the
trim code that trim/codes.sp records for tt (the script stops if it cannot read it), and a
second copy of the sequencer on the same pins whose outputs it watches. It writes and
reads every word with a pattern and its inverse, reads each word right after writing it, idles
with EN low while the other pins toggle, asserts RST_N in the middle of a read's high phase and
holds it over a write that must not happen, and then runs 2000 cycles of a seeded random
sequence (seed 7). It then sweeps RST_N across the high phase of a read and of a write (50
points from 0.05 to 4.95 ns, and 1 ps either side of the access's t_acc and t_sae): after a read
cut before t_sae Q must be unknown, after a later one Q holds the word read; after a write cut
once ACC has risen the addressed word must read unknown until it is written again; every other
word is read back unchanged. Q is checked against a reference memory at every falling edge. It also checks
that ACC rises only in the high phase of an enabled cycle and is low in every low phase, that RD
and WR are one-hot and match WE while ACC is high, that AQ and DQ hold the sampled pins, and that
none of RD, WR, AQ and DQ moves while ACC is high. It prints each failure and `failures`.

The second (`benches/seq_reset.sv`) holds RST_N low for five cycles from power-up with the clock
running and every input toggling, releases it, and prints `unknown_outputs`, the output bits
seen as X or Z at any of 33 strobes over the next eight cycles.

| figure | result |
|---|---|
| failures | 0, over 2673 checked reads in 4110 cycles; 54 reads cut (Q unknown after 13, as read after 41) and 54 writes cut (word kept after 5, unknown after 49) |
| unknown_outputs | 0 of 23 bits |
| planted fault: RD registered on the falling edge (`tests/faults/rd_fall_edge.patch`) | 3807 failures (cycles with RD and WR not one-hot, RD moving while ACC is high, and the wrong or unknown Q) |

## Running the flow

`scripts/seq_flow.sh` runs the flow of `$FLOW_HOME` on `flow/seq/config.mk` in build/seq_flow (or
`$SIGNOFF_DIR`), from synthesis to detailed routing, then `flow/seq/report.tcl` to extract and
time the routed block, and prints `setup_slack_ns`, `hold_slack_ns` and `route_violations`. It
takes about 40 s on one core. The reports are in build/seq_flow/reports/ihp-sg13g2/seq/base/timing.

The configuration works around three traps of the kit's platform: the clock tree's leaves are
clustered by 8 at most (CTS_CLUSTER_SIZE), because Liberty's fanout limit of 8 binds the tree too;
the routing tracks follow the cells' pitches of 0.48 and 0.42 um (`flow/seq/make_tracks.tcl`);
and global routing keeps 30% of every layer free (`flow/seq/fastroute.tcl`). Fillers exclude the
decap cells. The flow repairs the slow and fast corners together, with 0.1 ns of setup and hold
margin.
