# clinch-array datasheet

clinch-array is a 16-word by 16-bit synchronous SRAM hard macro for IHP SG13G2. It stores 256
bits in Schmitt-trigger 8T cells, reads and writes one 16-bit word each clock cycle, and reads in
2.33 ns at the slow corner. It uses the kit's sg13_lv devices only and runs from one supply
of 1.08 to 1.32 V over -40 to 125 C. Sense enable comes from a tapped delay line whose 3-bit code
is set once per part, at test, from the process corner that the part was made at.

Each word is one row and each bit is one column, so every access opens all 16 columns and there
is no column multiplexer. Each column holds a precharge and equalizer, 16 cells, a write driver
and a StrongARM sense amplifier with an SR output latch. A sequencer flops the pins on the
clock's rise, a static decoder drives the word lines, and a small control block orders the
phases.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access; the high phase is the access, the low phase restores the bit lines |
| RST_N | in | asynchronous reset of the sequencer, active low |
| EN | in | access in this cycle, sampled at the rise |
| WE | in | 1 = write, 0 = read, sampled at the rise |
| A[3:0] | in | word address, sampled at the rise |
| D[15:0] | in | write data, sampled at the rise |
| Q[15:0] | out | read data, valid t_access after the rise and held until the next read |
| TRIM[2:0] | in | sense-enable code, static; 0 is the slowest and safe code of an unprogrammed part, 7 the fastest |
| VDD, VSS | supply | one supply; the array's own rail VDDC is a net inside the macro |

Every input must come through a driver like sg13g2_buf_2. Q drives up to 20 fF plus one
sg13g2_inv_1 load in the benches that judge the macro.

## Operation

The macro runs one access per clock cycle. EN, WE, A and D are sampled at the rising edge of
CLK. The high phase is the access and the low phase precharges the bit lines, so the clock must
hold each phase for the access or the precharge to finish (5 ns each at 100 MHz, the rate that
every bench runs).

In a read, the precharge turns off, the addressed word line rises, and the selected cells pull
one bit line of each column down. A delay line, started as the word-line enable rises, fires
SAE at the tap that TRIM selects, the sense amplifiers resolve the split between BL and BLB,
and the output latches update Q. SAE then turns the word line off. In a write, the write
drivers pull one bit line of each column to ground while the word line is high. When CLK falls,
the word line falls first, then the write enable, then the precharge turns on again.

With EN low, no word line rises, the precharge stays on and Q holds. Q is unknown from power-up
until the first read, which sets all 16 latches.

RST_N clears the sequencer's flops at once and turns off the word line and the write enable, so
no access starts while it is asserted. If RST_N falls while CLK is high, the access of that
cycle is cut. After a cut read, Q is unknown until the next read. After a cut write, the
addressed word is unknown until it is written again. Every other word is kept.

TRIM must only change while CLK and EN are low, because a change during a read can cut SAE
short.

![one cycle at ss](cycle_ss.png)

The diagram above was drawn on the ctrl and delay line of before the sense timing was taken
from the word line (design review D2, D7), where the word line stayed on about 1 ns after SAE;
`make datasheet-plots` draws it again after the next complete trim. It is read_path's sequence
at ss, 1.08 V, -40 C with the extracted column and code 3, run again with its waveforms written and the step bounded at 10 ps outside the timed
reads (`make datasheet-plots`, run of 2026-12-25): a write of word 15, then reads of word 15,
word 0 and word 15.
The word line of a read falls as soon as SAE has fired, and the one of a write stays high for
the whole high phase.

![a read at ss](read_ss.png)

The read of word 0 right after word 15 changes every output. On that circuit, at code 3, the word line rises
1.41 ns after the clock, SAE 1.56 ns after it, when the bit lines of column 0 are 185 mV apart,
and Q0 falls 2.23 ns after the clock (the last of the 16 outputs at 2.31 ns).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 25 | 125 | C |
| clock frequency | | | 100 | MHz |
| clock high and low phase | 5 | | | ns |
| input edges (through sg13g2_buf_2) | | 50 | | ps |
| Q load | | 20 fF + sg13g2_inv_1 | | |

The process corners are those of the kit's models: tt, ss and ff, and the skewed sf and fs. Each
row below is judged at the corners and conditions that the specification names. The benches run
at 100 MHz with the pins driven through sg13g2_buf_2 from sources with 50 ps edges.

## Electrical characteristics

Each figure below is the worst over the conditions that its row names, from `signoff run
signoff/clinch.toml` in the CI run of commit 7216d9f (2026-12-26) on a clean clone of the project, unless another run
is named. "Extracted" is the drawn column's capacitance extraction with the decoder, control,
delay line and sequencer as schematics; "schematic" holds the schematic column with wire loads
estimated from the drawn cell; "model" is the real-number model.

| row | limit | figure | worst at | source |
|---|---|---|---|---|
| checkerboard and inverse, 512 reads, at typical | 512 bits | 512 | tt, 1.2 V, 25 C | extracted, macro_checker |
| checkerboard and inverse at every corner | 512 bits | 512 at each | tt, ss, ff, sf, fs | extracted, macro_checker |
| read access, clock to the last Q, recorded code | 5.0 ns max | 2.624 ns (2.587 at -40 C) | ss, 1.08 V, 125 C | extracted, read_path |
| read static noise margin, nominal | 140 mV min | 204.6 mV | fs, 1.08 V | schematic, snm |
| read static noise margin, worst of 40 samples | 70 mV min | 228.1 mV | tt, 1.08 V | schematic, snm |
| bit-line split at SAE, recorded code | 90 mV min | 242.0 mV | ss, 1.08 V, -40 C | extracted, read_path, without the WLEN wire |
| sense amplifier offset sigma, 40 samples | 15 mV max | 9.81 mV | tt | schematic, sa_offset |
| hold leakage per bit | 40 nA max | 38.4 nA | ff, 1.32 V, 125 C | schematic, hold_leak |
| supply current, alternating read and write (each word written and then read back, words holding FFFF and 0000 in turn, from cells at 0), 100 MHz | 300 uA max | 286.3 uA | tt, 1.2 V, 25 C | schematic, supply_current |
| model access time against the extracted column | 15% max | 1.57% (1.595 against 1.621 ns) | tt | model and extracted, model_vs_column |
| model split against the extracted column (the project's own row) | 25% max | 0.80% (307.4 against 309.8 mV) | tt | model and extracted, model_vs_column |
| model split at the recorded code (the project's own row) | 90 mV min | 307.4 mV | tt | model, model_split |
| words kept after four accesses cut by RST_N (the project's own row) | 16 words | 16 | ss and ff | extracted, reset |
| sequencer bench failures | 0 | 0 | | sequencer RTL and model in Icarus, seq_bench |
| sequencer outputs unknown after reset | 0 | 0 of 23 bits | | sequencer RTL in Icarus, seq_bench |
| sequencer setup slack, ACC order included | 0 ns min | 0.024 ns | fast Liberty, 5% derate | routed sg13g2_stdcell, seq_flow |
| sequencer hold slack | 0 ns min | 0.142 ns | fast Liberty, 5% derate | routed sg13g2_stdcell, seq_flow |
| sequencer routing violations | 0 | 0 | | stock OpenROAD flow, seq_flow |
| hold margin on a 0.8 V hold supply, worst of 40 (stretch) | above 0 mV | 329.7 mV | tt | schematic, retention |
| writes at 1.0 V, slow, cold (stretch) | 512 bits | 512 | ss, 1.0 V, -40 C | extracted, macro_checker |

With code 3 at every corner the smallest split is 242.0 mV, at ss, 1.08 V, -40 C. read_path's
netlist leaves out the 6.8 fF WLEN wire (the periphery document, Use), which lowers the split:
with it the word line rises later, while DL_B, taken beside WLEN's gate, does not move.
read_path's step over the timed reads holds the split within 1 mV and the times within 1 ps of a
converged step (records/read_convergence.md). The sense amplifier's 6-sigma offset is 58.9 mV.
With 10 mismatch seeds at code 3 the smallest split at sf, 1.08 V, -40 C is 179.9 mV, and at tt,
over the four seeds that ran there before a fifth stopped the corner, 189.1 mV (make trim of
2026-12-26, records/trim_guard_run.md); the ss record of before (104.8 mV,
records/macro_mismatch.md) was made on the delay line of before.

The supply-current figure is that of the pattern named in its row. A pattern in which every write
inverts the stored word and the address changes in every cycle draws more than the 300 uA limit.

## Sense-timing trim

The delay line starts with the word-line enable and enters its chain of stages at the stage that
TRIM selects; one stage is about 48 ps at tt, 1.08 V, 125 C and 60 ps at ss. Code 0 is the
slowest; each code toward 7 fires SAE one stage earlier and takes about 100 mV off the bit-line
split at SAE. Codes 7 and 6 fire SAE before the word line has moved the bit lines. A part is
trimmed once, at test, to the code recorded for its process corner: the first code from 7 down
whose nominal split is 90 mV or more at both supply ends and both temperature ends, and whose
worst split over 10 mismatch seeds at the corner's thinnest end is 90 mV or more too.

| corner | code |
|---|---|
| tt | 3 |
| ss | 3 |
| ff | 3 |
| sf | 3 |
| fs | 3 |

`make trim` (scripts/trim.tcl) finds the codes on the read_path deck with the extracted column.
It keeps a code only if it passes both with the nominal wiring that every bench simulates and
with the wire capacitors scaled by 1.1 at the slow-wiring corner (ss) and 0.9 at the fast one
(ff), then runs the 10 seeds at the code's thinnest end and steps one code slower if any seed
falls below 90 mV or reads wrong, and confirms the code with March C- on the whole macro at
that end. A run that cannot finish stops its corner. It writes trim/codes.csv, the generated
trim/codes.sp that every bench reads, and records/trim.md.

On the present ctrl and delay line (`make trim` of 2026-12-26, records/trim_guard_run.md) code 4
passed the nominal search at every corner with 148.6 mV or more, and the seeds stepped tt, sf
and ss to code 3 (worst seeds 89.4, 89.9 and 88.2 mV at code 4); at tt, ss, ff and fs a run with
mismatch could not finish, which stops the corner, so the codes were not rewritten. The table holds code
3 at every corner from the trim of 2026-12-25 on the delay line of before, which is the code
that the guard chose wherever it finished, and one code slower than the nominal search gives
at ff and fs.

To trim a part, read its process corner from the wafer's test structures, drive TRIM[2:0] with
the code of the table, and change it only while CLK and EN are low. A part whose corner is not
known can run with code 0, at about 0.1 to 0.3 ns more access time.

## Supply current by block

At tt, 1.2 V, 25 C and 100 MHz, alternating reads and writes (each word written and then read
back, words holding FFFF and 0000 in turn, from cells at 0), each block on a supply of its own
(records/supply_breakdown.md, schematic column with wire loads estimated from the drawn cell,
trim code 4, run of 2026-12-24):

| block | current (uA) |
|---|---|
| sequencer (24 flops and their clock) | 85.0 |
| 16 columns (precharge, bit lines, write drivers, sense amplifiers) | 133.7 |
| ctrl | 26.0 |
| delay line | 12.8 |
| row decoder | 9.9 |
| 256 cells | 7.9 |
| all | 275.3 |

## Area and layout

One bit column is drawn: the precharge and equalizer at the top, 16 cells, then the write driver
and the sense amplifier. It measures 5.0 by 74.75 um (390.9 um2 with the wells that overhang its
sides), with a cell of 5.0 by 3.1 um, and passes the kit's DRC deck and LVS. Sixteen columns abut
into an array of 80.0 by 74.75 um (5980 um2). The row decoder, ctrl and the delay line are not
drawn yet. The sequencer, placed and routed on sg13g2_stdcell by the stock OpenROAD flow, holds
1733 um2 of cells.

![column layout](column_layout.png)

## Bit cell and sense amplifier

The cell's plain half sets the read margin and its Schmitt half, whose trip point sits above
half supply, guards the other state. The butterfly below is each half's transfer curve with the
word line on and both bit lines at the supply, at 1.08 V (`signoff sim signoff/clinch.toml
butterfly --at vdd=1.08`). The Schmitt half is swept both ways, because it has two branches.

![butterfly at 1.08 V](butterfly_1v08.png)

The StrongARM's input pair is about 1 um2 a device, drawn ABBA in one diffusion. Its offset over
40 mismatch samples at tt has a sigma of 9.81 mV (below).

![sense amplifier offset](sense_amp_offset.png)

## Model

model/clinch_array.sv is a real-number SystemVerilog model of the macro with its pins, for
system simulation in Icarus Verilog. It times each read by one equation a quantity, and its
parameters come from block simulations at a corner (doc/model.md). Q goes X when the modelled
split falls below the sense amplifier's offset. At tt, with the parameters from the same run,
its access time is 1.454 ns against 1.434 ns on the transistors with the extracted column, and
its split 190.8 mV against 222.9 mV (CI run of commit 3df4e1d, 2026-12-25).

## Related documents

| document | contents |
|---|---|
| doc/st8t_cell.md | the bit cell, its sizes and margins |
| doc/sense_amp.md | the sense amplifier |
| doc/periphery.md | row decoder, delay line and ctrl |
| doc/sequencer.md | the sequencer, its bench and its flow |
| doc/model.md | the real-number model and its agreement with the extracted column |
| doc/design_review.rst | the design review and the test of each finding |
