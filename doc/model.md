# Real-number model

model/clinch_array.sv is a real-number SystemVerilog model of the macro for Icarus Verilog
(`iverilog -g2012`). It has the macro's pins, holds the 16 x 16 memory, and runs the access
sequencer rtl/seq.sv unchanged for ACC, RD, WR, AQ and DQ. Each read is timed from the CLK
rise by one equation a quantity, and each parameter is measured by a block simulation.

| pin | direction | width |
|---|---|---|
| CLK, RST_N, EN, WE | in | 1 |
| A | in | 4 |
| D | in | 16 |
| TRIM | in | 3 |
| Q | out | 16 |

Compile it with the sequencer:

```
iverilog -g2012 -o sim.vvp your_bench.sv model/clinch_array.sv rtl/seq.sv
```

## Equations

| quantity | equation |
|---|---|
| ACC rise | t_acc = t_clk_acc |
| word line | t_wl = t_acc + t_wlen + t_decode |
| sense enable | t_sae = t_acc + t_wlen + t_wlen_sae + (7 - TRIM) x t_tap |
| split | V_split = s_split x max(0, t_sae - t_wl - t_on) |
| read | Q takes the stored word when V_split > v_offset, else Q goes X |
| sense time | t_sense = t_sense_ref + tau_sense x ln(v_sense_ref / V_split) |
| access | t_q = t_sae + t_sense + t_out |

The delay line starts with the word-line enable, so the split's window, t_sae - t_wl =
t_wlen_sae + (7 - TRIM) x t_tap - t_decode, holds neither t_acc nor t_wlen.

A write stores D at t_acc. Q holds between reads and is X from power-up until the first read.
A failed read drives Q to X at t_sae + t_out. The last read's t_q (from the CLK rise, in ns) and
V_split (in mV) can be read as the real variables `t_q` and `v_split` of the model instance.

## Reset

RST_N clears the sequencer at once, so ACC falls and the access of that cycle is cut. The model
judges the cut by the time at which RST_N falls, counted from the CLK rise of the access, against
the access's own t_acc and t_sae.

| RST_N falls | read | write |
|---|---|---|
| before t_acc | Q goes X | the write never starts and the word is kept |
| from t_acc to t_sae | Q goes X | the addressed word goes X |
| from t_sae to the CLK fall | Q takes the word at t_q, as in a read without reset | the addressed word goes X |

Q goes X as RST_N falls and stays X until the next read. A word that went X reads as X until it
is written again. Every other word is kept, and a reset in the low phase, or one held over the
CLK rise, cuts no access. A write's window ends at the CLK fall, where the sequencer's ACC
falls, because the model times no falling edge.

`make seq-bench` checks these rules on the model. RST_N falls at 50 points across the high phase
of a read and of a write, 0.1 ns apart from 0.05 ns, and 1 ps before and after t_acc and t_sae.
After each cut, every word is read back, and the cut word is then written again and read. With
the default parameters of before and tt's code 3 (`make seq-bench`, run of 2026-12-26), 13 of the 54 cut
reads fall before t_sae and 5 of the 54 cut writes before t_acc, and the bench reports no failure
over 2673 checked reads.

## Parameters

The defaults are the figures that `model_vs_column` measured at tt (1.2 V, 25 C) on the
converged block decks (`signoff sim signoff/clinch.toml model_vs_column --corner tt -j 1`, run of
2026-12-26 on the ctrl and delay line of design review D2 and D7, before the trim was run again),
so a bench that instantiates the model without overrides gets the typical macro.

| parameter | default | unit | measured on |
|---|---|---|---|
| t_clk_acc | 0.3940 | ns | mapped sequencer, CLK pin to ACC, mean of the two reads at code 0 |
| t_wlen | 0.4628 | ns | ctrl, ACC to WLEN, the same two reads |
| t_decode | 0.2122 | ns | row_decoder, WLEN to the addressed word line |
| t_wlen_sae | 0.1962 | ns | ctrl and delay_line, WLEN to SAE in a third read, at code 7 |
| t_tap | 0.03700 | ns | delay_line, (code 0 - code 7) / 7 |
| s_split | 2948 | mV/ns | extracted column, split at SAE for two SAE delays |
| t_on | 0.02780 | ns | extracted column, from the same two points |
| v_offset | 15.27 | mV | sense_amp with the column's loads, bisected, magnitude |
| t_sense_ref | 0.4607 | ns | sense_amp, SAE to HOLD_B at 50 mV |
| tau_sense | 0.08290 | ns | sense_amp, from 50 and 200 mV |
| v_sense_ref | 50 | mV | the first sense input |
| t_out | 0.08421 | ns | sense_amp, HOLD_B to Q into 20 fF and one sg13g2_inv_1 |

Every time is taken at 50% of the supply. The split fit gives s_split and t_on from two
points, so s_split carries the whole bit-line capacitance, the devices and the sense
amplifier's kickback included, and t_on the word line's rise. The offset is the nominal
sense amplifier's with the column's unequal BL and BLB loads, not a mismatch figure.

## Model against the extracted column

`model_vs_column` (benches/model_vs_column.tcl) measures the parameters on four decks at its
corner, runs read_path on the transistors with the extracted column and the corner's recorded
trim code, then runs the model through the same sequence in Icarus (write W0 = 0000 and
W15 = FFFF, read W15, read W0, read W15) and compares the last two reads.

| deck | blocks | loads |
|---|---|---|
| benches/model_periphery.sp | mapped sequencer, ctrl, row_decoder, delay_line | 16 columns' leaves on the control nets and word lines, with the extracted wiring |
| benches/model_column.sp | extracted column, fed by row_decoder and delay_line | the other 15 columns on WL and SAE |
| benches/model_sense.sp | sense_amp, fed by delay_line | the column's bit-line devices and wiring, 15 more sense amplifiers on SAE, Q load |
| benches/read_path.sp | whole macro | as in the row read_access |

The periphery deck times the word line in two reads at code 0 and SAE in a third at code 7,
because at code 7 SAE ends the word line before it rises. Each read has its own fine-step
window, and the deck stops with an error when a timed edge falls after its window.

The bench model_split (`tclsh benches/model_vs_column.tcl model`) runs the same block decks and
the model without read_path. It holds the row model_split_at_code, the model's own split at the
recorded code, so the planted fault on the WLEN driver reruns about 4 min of block decks and not
read_path as well.

The periphery and column decks run with read_path's solver settings (gear, reltol 1e-3, KLU).
Every deck bounds its step over the edges that it times with a sine across a capacitor, which
sets no breakpoints, and each figure is within 1 ps and 1 mV of the same deck at a converged
plain step (records/model_convergence.md, records/read_convergence.md). With tran's default
bound of 100 ps, SAE came tens of ps late in every deck; at a plain 10 ps step the periphery
deck was still 2.2 ps off and the model's split 8 mV high.

In the CI run of commit 3df4e1d, 2026-12-25 (`signoff run signoff/clinch.toml`, tt, trim code 3;
model_split_mv from the bench model_split, the others from model_vs_column):

| figure | value |
|---|---|
| model_t_access_ns | 1.4540 |
| column_t_access_ns | 1.4336 |
| access_error_pct | 1.422 (row model_agreement, at most 15) |
| model_split_mv | 190.77 (row model_split_at_code, at least 90) |
| column_split_mv | 222.91 |
| split_error_pct | 14.421 (row model_split, at most 25) |

The old equation V = I_read / C_BL x (t_sae - t_wl), with the cell's DC read
current (82.7 uA) and the extracted bit-line wiring (14.0 fF), gives 521.4 mV against 225.1 mV,
an error of 132%, while its access time is still within 3.7% (tests/review/m3_old_split.patch,
run of 2026-12-25 at code 3, on the read deck and block decks of before design review D16).
