# Hold leakage by block

Whole macro at ff, 1.32 V, 125 C, schematic with estimated loads, each block on a supply of
its own (review copy tests/review/r6_blocks_apart.patch), clock stopped after the last cycle,
leakage averaged from 210 to 220 ns. Run of 2026-12-24:
`scripts/review_case.sh r6_blocks_apart hold_leak` (the same deck, run in a copy of the tree
with `signoff sim signoff/clinch.toml hold_leak`).

| block | with the read before the clock stops (nA) | without it (nA) |
|---|---|---|
| sequencer | 2421.8 | 2921.5 |
| ctrl | 476.4 | 473.8 |
| delay line | 541.9 | 548.9 |
| row decoder | 1255.8 | 1331.5 |
| bit cells | 3269.7 | 3269.4 |
| columns (precharge, write driver, sense amplifier) | 1810.2 | 1839.0 |
| macro | 9775.7 (38.2 nA per bit) | 10384 (40.6 nA per bit) |

The run without the read is the review case R6 on the same supplies: the output latches
start at mid-rail and the enable pin drops at 160 ns, one cycle earlier, so the last cycle is
a write and no read sets the latches (tests/review/r6_latch_midrail_noread.patch with the
block supplies added, run the same day on the tree before the word-line and control loads
moved into the array level, which leakage does not see).

## Earlier figures

Before the address and data pins were stopped, those pins kept toggling every 10 ns through
the leakage window, with edges at 210 and 220 ns, its two ends. The sequencer's input stages
switched there, and their charge was counted as leakage: the sequencer's supply read
+1706.7 nA without the read and -1591.3 nA with it, while every other block agreed within 6%
between the two runs. That gave the 35.8 and 22.5 nA per bit of the first cut; neither was
leakage. With the pins held, the two runs differ by 2.4 nA per bit, the state-dependent
leakage of the sequencer's flops and of the decoder.
