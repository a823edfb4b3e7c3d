# macro_checker's step over its reads

macro_checker steps at tran's 100 ps bound, and its reads come out slow: in the last read
(op 63, word 15, clock edge at 645 ns) the interval from word line 15's rise to SAE's rise is
197.4 ps at ss, 1.08 V, -40 C against 157.7 ps on a converged step. This record gives that
converged figure, and what it costs to hold every one of the 32 reads near it. Runs of
2026-12-25, each ngspice on one core of the 8-core machine of this checkout while every core
was busy, so the walls compare with each other but not with a quiet machine. Time points and
Newton iterations do not depend on the load, and the iterations are the measure of cost here
(about 24 ms each for the whole macro, records/ci_cost.md).

## How the runs were made

Each end's deck is the one that `signoff sim` writes:

    signoff sim signoff/clinch.toml macro_checker --corner ss --at vdd=1.08 --at temp=-40 -j 1 --out DIR
    signoff sim signoff/clinch.toml macro_checker --corner fs --at vdd=1.32 --at temp=125 -j 1 --out DIR

Every row below reruns that deck with `tclsh scripts/run_variant.tcl FOLDER OUT EDIT...`, whose
`line=TEXT` edit (a netlist line after the deck's last .option line) and count of ngspice's
transient iterations came with these runs. The sensor sources were typed out by a short script
for these runs, which is not kept; each is one line of the form below. Every row carries the
same measure (the edits of records/ci_cost.md, section macro_checker), with clk and acc saved
and a few more measures of the clock-to-edge times, which leave the deck's steps as they are:

    'pre=save xdut.wl15 xdut.sae clk acc' 'meas=let halfv = vsup / 2'
    'meas=meas tran t_wl_sae trig v(xdut.wl15) val=$&halfv rise=1 td=644n targ v(xdut.sae) val=$&halfv rise=1 td=644n'
    'meas=let t_wl_sae_ps = t_wl_sae * 1e12' echo=t_wl_sae_ps

Each row adds the edits in its first column. A row that names a source file includes it with
`line=.include FILE`.

## The converged interval

The last read gridded from 644.9 to 650 ns, everything else as in the deck:

| step over the last read | edit | ss: interval, ps | ss: accepted / rejected | fs: interval, ps | fs: accepted / rejected |
|---|---|---|---|---|---|
| corner every 10 ps | `grid=644.9:650:10` | 157.745 | 11381 / 810 | 63.970 | 12115 / 1273 |
| corner every 5 ps | `grid=644.9:650:5` | 157.645 | 13618 / 810 | 63.545 | 14363 / 1273 |

Halving the step moves the interval by 0.10 ps at ss and 0.43 ps at fs, so the 10 ps grid is
converged and is the reference below (157.7 and 64.0 ps, the figures of records/ci_cost.md).
512 of 512 bits read and written in every run of this record.

## Candidates

All candidates but the first bound the step at 1 ns outside the reads (`tran=tran 100p 656n 0
1n`). Two kinds of source bound it inside them without breakpoints, so that gear keeps order
two:

- Sine window (`s`): one source over every read,
  `Bstep step 0 v = v(acc_src) * v(rd_src) / {vdd * vdd} * min(1, max(0, (0.9 * {vdd} - v(xdut.sae)) / (0.3 * {vdd}))) * sin(2 * pi * F * time)`
  across `Cstep step 0 1p`. It opens with the sequencer's ACC and RD, whose bridge ramps are
  breakpoints (the step there is below 6 ps, seen in the saved time points), so the sine is
  never entered with a large step. RD is low in writes and ACC falls at every clock fall, so
  it opens in each of the 32 reads and in nothing else, and it closes as SAE passes 60 to 90%
  of the supply. At ss it is open about 1.3 ns a read, at fs about 0.8 ns.
- Slew sensors (`k`): the same gate on `sin(K * v(NODE))` across 1 pF, for each of 99 nodes
  of the two timed paths: the pins acc, rd, aq0 to aq3; ctrl's pn, pchn, hb, wenb, r1, r2,
  r3, rep, saeb, dlb; the core's pch_b, wlen, dl_in, sae; the delay line's c0 to c6, tap0 to
  tap6, sb0 to sb7, g0, g1, saeb, sae1, sae2; the decoder's aqb0 to aqb3, p00 to p13, p00b to
  p13b, wlb0 to wlb15; and wl0 to wl15. The sensed value turns over once every 2 pi / K volts
  of its node's swing, so the step follows each edge's slew and grows again between edges.
  Doubling K halves the step.

Intervals against the reference; accepted / rejected time points; Newton iterations of the
transient; wall.

| deck | edits | ss: interval, ps | ss: points | ss: iterations | ss: wall | fs: interval, ps | fs: points | fs: iterations | fs: wall |
|---|---|---|---|---|---|---|---|---|---|
| as it is: gear, tran's 100 ps | none | 197.4 (+39.6) | 9191 / 823 | 39569 | 1047 s | 72.7 (+8.7) | 9941 / 1291 | 41712 | 1072 s |
| 1 ns bound | `tran=tran 100p 656n 0 1n` | 196.8 (+39.1) | 6269 / 1356 | 36056 | 869 s | | | | |
| s10: sine at 10 GHz | Bstep, Cstep, 1 ns | 163.7 (+6.0) | 10758 / 2950 | 54598 | 1366 s | 71.6 (+7.7) | 8933 / 2336 | 45501 | 1151 s |
| s20: sine at 20 GHz | the same | 159.0 (+1.3) | 15137 / 4161 | 70240 | 1705 s | 67.0 (+3.1) | 11535 / 3082 | 55107 | 1392 s |
| s40: sine at 40 GHz | the same | | | | | 65.6 (+1.6) | 16753 / 4759 | 74562 | 1841 s |
| k05: sensors, K = pi/2 | 99 Bsense, Csense, 1 ns | 161.4 (+3.7) | 12740 / 4766 | 72015 | 1672 s | 66.3 (+2.3) | 11776 / 4133 | 61456 | 1412 s |
| k1: sensors, K = pi | the same | 160.0 (+2.2) | 13843 / 4674 | 72621 | 1718 s | 65.5 (+1.6) | 12756 / 4038 | 64374 | 1520 s |
| k2: sensors, K = 2 pi | the same | 158.9 (+1.1) | 16610 / 5466 | 84820 | 2027 s | 64.8 (+0.9) | 16404 / 5937 | 81610 | 1978 s |
| chgtol 1e-16 | `option=chgtol=1e-16`, 1 ns | | | | | 65.3 (+1.3) | 21212 / 7933 | 97620 | 2467 s |
| 20 ps grid over each read (6a2b2eb's benches/checker_grid.sp) | its .include, 1 ns | | | | | 67.2 (+3.3) | 15902 / 976 | 58634 | 1588 s |

The sines and the sensors converge: at fs each halving of the step moves the interval by 4.6
then 1.5 ps (sines) and by 0.7 then 0.7 ps (sensors), at ss by 4.7 ps (s10 to s20) and by 1.5
then 1.1 ps (sensors). Only k1 is itself converged at both ends (its half step, k2, within 0.7
ps at fs and 1.1 ps at ss), and it is within 2.2 ps of the reference.

## Which deck is taken

None. Every deck that holds the interval within 5 ps costs 32 to 134% more Newton iterations
than the deck as it is at one end or both: s20 78% at ss, k05 and k1 82 to 84% at ss and 47
to 54% at fs, chgtol 134% at fs, and the 20 ps grid 41% at fs (the grid that CI ran at a
fifth more time a run and that was taken back). The cheapest, s10 (9% more at fs, 38% at ss),
misses by 6.0 and 7.7 ps. The budget is the cause. The 1 ns bound outside the reads saves
3,500 iterations at ss (9%), about 110 for each read, while bounding the step over the timed
paths of a read adds about 1,100 (k1 at ss, against the 1 ns bound alone), a quarter of its
time points rejected. macro_checker keeps tran's 100 ps bound, and the pending row stands
with these figures.

If CI's time allows it later, k1 is the deck to take: the interval within 2.2 ps of the
reference at both ends, converged, 512 of 512 read and written, at 1.64 times the wall at ss
and 1.42 at fs on this machine. Run it at ss, 1.0 V, -40 C, CI's slowest end, before it goes
in.

## Why ngspice's own error control misses these edges

A chain of 20 inverters sized as sg13g2_inv_1 (1 fF a node, fs, 125 C) shows the same fault as
the whole macro. It is a deck of this record's own, run with `ngspice -b` beside the kit's
.spiceinit, every row at a 1 ns bound unless named. With a 1 ns bound and trtol 7, a rising
edge takes 581.6 ps through the chain against 542.3 ps at a 0.2 ps step. Each node holds a few
fC, below ngspice's chgtol of 10 fC, and the truncation tolerance of a charge is reltol times
the larger of the two over the step, so the error control hardly sees these nodes. With
`chgtol=1e-16` the whole macro's interval comes within 1.3 ps at fs, but every node of the
write passes is then watched too, and the run takes 2.3 times the iterations. The sensors above
watch only the timed paths, and only while a read is open.

| chain of 20 inverters | rising edge, ps | iterations |
|---|---|---|
| 0.2 ps bound | 542.27 | 403165 |
| 1 ns bound | 581.58 | 1072 |
| chgtol 1e-16 | 546.73 | 4101 |
| sensors, K = pi | 544.63 | 5263 |
| sensors, K = 2 pi | 543.15 | 8837 |
| sine over each edge, 40 GHz | 543.38 | 8998 |
