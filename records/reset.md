# Reset during an access

benches/reset.sp runs the whole macro with the sequencer as transistors, built as read_path
builds it (the extracted column, the trim code of trim/codes.sp, pins through sg13g2_buf_2 from
sources with 50 ps edges, a 100 MHz clock). It cuts four accesses with RST_N and then checks all
16 words on the cells' storage nodes. Its figures are words_kept (0 to 16) and wl_peak_mv, the
highest peak of a word line that the access in progress does not address.

## Sequence

The cells start from .ic on every storage node (benches/reset_state.sp): W3, W10 and W15 hold
0000 and every other word FFFF, and D is 0 throughout. A read of W3, W10 or W15 therefore pulls
BL low in every column, and so does the write, so a stray word line opens cells that hold 1
onto a low bit line. W0, where AQ lands on reset, holds FFFF.

| clock rises | access | RST_N falls at the pin | placed by |
|---|---|---|---|
| 2 ns | read W10 | after SAE | an XSPICE flop on SAE's rise, then the RST_N buffer |
| 12 ns | read W3 | 0.2 ns after CLK | the first read's clock and RST_N buffer delay |
| 22 ns | read W15 | halfway from the word line's rise to SAE's | the first read's word line, SAE and RST_N buffer delay |
| 32 ns | write 0000 into W5 | 2 ns after W5's word line rises, with WDEN high | an XSPICE flop on the word line's rise |

RST_N rises 1.5 ns after each falling clock edge, 3.5 ns before the next rising one. All
instants are taken at 50% of the supply.

The RST_N pin's buffer takes about 250 ps at ss, 1.08 V, -40 C (source to pin, 50% to 50%),
while the word line's rise leads SAE's by 70 to 230 ps over the corners and both ctrl versions
below. An edge inside the read of W15 therefore cannot start its cut in time. The transient
stops at 10 ns, after the read of W10, which runs uncut until SAE. The control section measures
that read's clock, word line, SAE and RST_N buffer delay, sets the two later instants on a DC
source that a behavioural source reads, and resumes. The cut of W3 then lands within 6 ps of
0.2 ns, and the cut of W15 near the middle of its window, at every corner.

The bench prints, for each access, the RST_N, word-line and SAE times from the CLK pin and the
peaks of the 15 word lines it does not address. For the write it prints how long WLEN falls
before AQ moves (the race of design review B1), and for the whole run the smallest difference
between a cell's two storage nodes, signed toward its data, over every cell but W5's. The run
fails when an access misses its window (in the read of W10, RST_N before SAE; in the read of
W3, more than 20 ps from 0.2 ns; in the read of W15, before its word line or after its own or
the uncut read's SAE; in the write, with the word line or WDEN low), when a measure finds
nothing, or when a cell does not start from its data. W5 counts as kept when both nodes of
every bit lie within 10% of a rail. t_wl and t_sae may fail (a read cut at 0.2 ns has no word
line, a write has no SAE), and the bench lists them in may_fail.

## Results

Runs of `signoff sim CONFIG reset --corner C --at vdd=V --at temp=T -j 1`, where CONFIG is a
copy of signoff/clinch.toml's [library], [[cell]] and include lines with the reset bench
(/work/runs/h18_reset/reset.toml), run from the project's root. Times are from the CLK pin, in
ns.

With ctrl taking RST_N (WLEN and WDEN closed by RST_N in one gate), the netlists of the working
tree of issue 18 built at 00:27 on 2026-12-26:

| corner | W10 cut after SAE: RST_N, WL, SAE | W3 cut at 0.2 ns: RST_N, SAE | W15 cut before SAE: RST_N, WL, SAE | write of W5: RST_N, WLEN before AQ | wl_peak_mv | smallest storage margin, mV | words_kept |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 125 C | 2.261, 1.713, 1.942 | 0.206, none | 1.827, 1.711, 1.936 | 4.022, 0.158 | 2.1 | 994.9 | 16 |
| ss, 1.08 V, -40 C | 2.280, 1.761, 1.987 | 0.204, none | 1.874, 1.759, 1.965 | 4.080, 0.169 | 1.7 | 1006.4 | 16 |
| ff, 1.32 V, -40 C | 0.959, 0.709, 0.799 | 0.199, none | 0.754, 0.708, 0.796 | 2.874, 0.058 | 3.4 | 1191.2 | 16 |
| ff, 1.32 V, 125 C | 1.046, 0.766, 0.864 | 0.199, none | 0.815, 0.767, 0.864 | 2.957, 0.063 | 3.8 | 1174.8 | 16 |

No word line rises in the read cut at 0.2 ns, and SAE does not fire there. Every unaddressed word
line stays within 3.8 mV, the same on all 15 rows, so no word line pulses. SAE still fires in the
read of W15 cut before it, because that read's word line had started. The smallest storage
margin belongs to an addressed cell of a cut read.

With the ctrl of commit 60a5ce3, in which RST_N reaches only the sequencer, on the same deck
(each run is the deck that signoff sim wrote for the later ctrl, with the ctrl, delay line and
row decoder netlists, the core's instances and the delay line's .nodeset of that commit):

| corner | W3 cut at 0.2 ns: SAE, W0 peak, mV | write of W5: WLEN before AQ | W0 peak in the write, mV | smallest storage margin, mV (word 0) | words_kept |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | none, 0.6 | -0.859 | 1105.0 | 376.0 | 16 |
| ss, 1.08 V, 125 C | none, 1.1 | -0.853 | 1096.4 | 399.6 | 16 |
| ff, 1.32 V, -40 C | 0.657, 1326.2 | -0.352 | 1337.7 | 477.9 | 16 |
| ff, 1.32 V, 125 C | 0.713, 1320.3 | -0.391 | 1331.2 | 472.3 | 16 |

At every corner the write's flops clear AQ 0.35 to 0.86 ns before WLEN falls, and word line 0
rises to the full supply onto bit lines that the write left at 0 V (B1). A run at ss, 1.08 V,
-40 C that saved the waveforms (an earlier version of the deck with the same write, 50 ps bound,
/work/runs/h18_reset/diag_ss) shows WDEN falling 90 ps before word line 0 rises, so the bit lines
float near 0 V while it stays above half the supply for 0.89 ns, and the node of word 0 that
holds 1 falls to 0.63 V before the cell recovers. In the read cut at 0.2 ns at ff, SAE fires
with no word line of W3 (D2), and word line 0 pulses to the supply onto precharged bit lines.
No word was lost at any corner on this deck.

## Temperature ends

Each corner runs at its own supply end (ss at 1.08 V, where ctrl is slowest, ff at 1.32 V,
where the flops are fastest). The end is chosen by the race in the write, the time by which WLEN
falls before AQ moves, on the ctrl that takes RST_N (table above): ss is thinnest at 125 C
(0.158 against 0.169 ns) and ff at -40 C (0.058 against 0.063 ns). With the ctrl of commit
60a5ce3 the order is the other way (ss thinnest at -40 C with 376.0 mV of storage margin, ff at
125 C with 472.3 mV), and every end there loses the race.

## Time step

The figures are a count and peaks of a few mV, and the instants come from the run itself. Each
row below reruns with ngspice the deck that signoff sim wrote for the ctrl that takes RST_N (the
netlists of 23:58 on 2026-12-25, folders /work/runs/h18_reset/f50_ss_-40 and f50_ff_-40 with
.temp set to the row's end), with only tran's fourth argument changed. The change is the
largest over the 60 printed peaks against the 12.5 ps deck.

| corner | bound | wl_peak_mv | largest peak change, mV | words_kept | accepted points | wall, s |
|---|---|---|---|---|---|---|
| ff, 1.32 V, -40 C | 400 ps | 3.385 | 0.1 | 16 | 1252 | 254 |
| | 200 ps | 3.385 | 0.1 | 16 | 1302 | 244 |
| | 100 ps | 3.387 | 0.1 | 16 | 1427 | 254 |
| | 50 ps | 3.387 | 0.1 | 16 | 1681 | 270 |
| | 25 ps | 3.375 | 0.0 | 16 | 2250 | 312 |
| | 12.5 ps | 3.364 | | 16 | 3523 | 361 |
| ss, 1.08 V, 125 C | 200 ps | 2.112 | 0.0 | 16 | 1078 | 214 |
| | 100 ps | 2.114 | 0.0 | 16 | 1149 | 199 |
| | 50 ps | 2.091 | 0.0 | 16 | 1319 | 197 |
| | 25 ps | 2.089 | 0.0 | 16 | 1853 | 218 |
| | 12.5 ps | 2.089 | | 16 | 3307 | 307 |

The bench takes 200 ps. Its instants move by up to 12 ps between bounds (the write's cut, placed
2 ns after its event), and every access stays in its window.

A full word-line pulse converges more slowly. With the ctrl of commit 60a5ce3 at ss, 1.08 V,
-40 C, word line 0's peak in the write was 1105.0, 1102.7, 1107.5 and 1110.9 mV at 200, 50, 25
and 12.5 ps, and the smallest storage margin 376.0, 368.6, 354.1 and 326.6 mV, so that case is
not converged at 12.5 ps. At ff, 1.32 V, -40 C the same peak moved by 0.8 mV and the margin by
2.4 mV from 25 to 12.5 ps. A pulse of this kind is about a volt above the coupling that the bench
reads otherwise, so wl_peak_mv shows it at any bound, while words_kept near such a pulse is read
on an unconverged margin.

## Run time

On the final deck the slowest corner is ff, 1.32 V, -40 C: 1339 accepted points and 295 s of
wall on one core, while 9 to 10 other ngspice runs shared the 8-core machine (load average 9).
ss, 1.08 V, 125 C took 1109 points and 230 s. The ff run at a 50 ps bound on the netlists of
23:58 took 139 ms a point with less load (1681 points in 234 s), which puts a run near 190 s on a
quieter machine. No run was timed with the machine idle.
