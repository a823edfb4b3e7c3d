# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Bit cell

**The threshold deck would not run.** A parameter named `ln` clashed with ngspice's built-in
`ln()` function, which surfaced as "Undefined parameter [l]" inside the kit's model. The
parameters are now named `wdev` and `ldev`.

**The SNM search lost its bounds.** Each `op` opens a new plot, so vectors made with `let`
before it disappear, and the bisection stopped with "RHS invalid". The loop state is now kept
in shell variables (`set`).

**The retention bench failed 2 of 40 samples at tt** with "state 0 survives half the supply".
The Schmitt half's raised trip point makes the margin of state 0 wider than half the rail, so
the search ceiling of half the supply was too low. The ceiling is now the full rail, bisected
in 12 steps (0.26 mV at 1.08 V), in the snm bench too.

## Bit-cell layout

**The substrate tie on the BLB side failed pSD.k.** Its pSD was 0.60 x 0.30 um on the VSS rail,
below the 0.25 um2 minimum even after Magic's growth. The tie is now 0.84 um long.

**The longer tie then failed pSD.j** (0.30 um from pSD to an NMOS gate) against the outer finger
of N2b. Magic grows pSD by 0.03 um around the tie's diffusion when it writes GDS, so a tie drawn
clear of the gate can still be too close in the deck. The tie now starts 0.30 um from the gate
edge as drawn, which leaves 0.32 um corner to corner on the written GDS.

## Sequencer

**The RTL flops never reset in simulation.** A reset net that starts low gives no falling edge,
so `negedge rst_n` never fired and the toggle flop stayed unknown. Benches now start RST_N high,
pulse it low and release it, as a real power-on reset does.

**The data-to-data checks timed the wrong edge.** `set_data_check -rise_from acc` on the output
ports reported -5.06 ns, because OpenSTA also takes ACC's rise through the XOR from the fall
flop, launched at the falling edge, as the reference. The checks also vanished under the
`set_max_delay` that bounds every output, which takes over the endpoint. The flow now compares
arrival times instead: ACC's earliest rise launched by the rising edge against the latest of
AQ, DQ, RD and WR (`flow/seq/report.tcl`).

**The routed timing had no derate.** The flow's write_sdc drops `set_timing_derate`, so the SDC
copies that it passes from step to step carry none. The timing script reads the committed SDC
again after loading the routed block.

**The fast corner's wiring was scaled by 0.82.** A second `adjust_rc` scales the extracted values,
not the ones already adjusted, so 0.9 / 1.1 after 1.1 gave 0.82 of nominal. The factors are now
1.1 and then 0.9, checked on one resistor (41.73, 45.91 and 37.56 ohm).

## Sense amplifier

**Offset sigma was 19.8 mV on the first cut.** With the inputs at VDD the input pair is in
triode by the time the latch NMOS turn on, so the latch's own offset reaches the input almost
one to one (16.3 mV of it, found by turning mismatch off device by device). A weaker tail did not
help. The fix is area: the pair is 2u/0.5u, the latch NMOS 4u/0.4u and the latch PMOS 2u/0.25u,
which gives 9.8 mV.

**The larger devices made the amplifier too slow at ss,** 0.70 ns from SAE to Q, and a 3u tail
loaded SAE with 8.9 fF. The NAND latch switches only once its input node is near ground. A 2u
tail, 0.3u reset devices and 0.7u NAND input PMOS bring it to 0.676 ns and 6.5 fF.

**The bisection found no decision near zero input** at ss and on some tt samples, because the
latch PMOS (0.6u/0.2u) was too weak to resolve a small difference within 2 ns. The latch PMOS is
now 2u/0.25u.

**Open:** the 1 um2 pair kicks both bit lines down by 0.26 to 0.43 V when SAE rises, and the
offset moves by about 4.4 mV with the value that Q held before, because the NAND inputs load the
two latch nodes unequally. Neither is fixed; the measured offset and delay include both.

**The offset bench stopped at the amplifier's own trip point.** At ss with fast passives the
bisection tried -0.820 mV, 20 uV from the offset, and the latch was still undecided when its
2.4 ns window closed, so the bench reported no valid decision and gave no figure. A latch that
cannot decide sits on its trip point, so the bench now ends the bisection at that input and
takes it as the offset; the two ends of the range, +80 and -80 mV, must still decide, so a latch
that never resolves still fails (records, Crossed corners).

## Periphery

**The operating point failed when cold.** At ss and ff, -40 C, gmin and source stepping did not
converge on the 16-stage delay chain. Every bench seeds the chain's input low with a .nodeset.

**SAE fired before the word line.** TRIM = 7 fired 15 to 36 ps ahead of the word line at every
corner. A narrower NOR2 NMOS (3u to 1.4u) adds a delay made of gates, which tracks the corner,
and moves the fastest tap to 13 to 27 ps after the word line.

**The trim steps were uneven,** 144 ps between codes 3 and 4 at ss against about 100 ps
elsewhere. The selected input's place in the group NAND4's stack set how much stack charge moved,
the NOR2 stack was not symmetric, and tap 0 had no load. The group NMOS is now 0.5u, the NOR2 is
two swapped half-width stacks, and tap 0 carries a dummy gate. The worst step is now 113 ps
against 101 ps.

**Sense timing from the word line: the line's fixed delay was too long.** With DL_IN taken
from WLEN's output, the old line's select and driver (NAND4, NAND4, NOR2, three inverters, 433
ps at tt, 1.08 V, 125 C) put SAE at code 7 about 130 ps after the word line, so every code would
pass and the trim would do nothing. The sense start is now DL_B, a twin of WLEN's own gate (the
same REP and PCH_B, with RD and RST_N), held low by SAE and ACC, so no latch stage is added, and
the line enters its chain at the selected stage, so no select stands between the chain and the
driver (probe decks on the periphery, records of this issue's runs in doc/periphery.md).

**The line's first steps were 76 ps,** against about 45 ps planned: the entry devices' drains
loaded every stage. Narrower entries (0.4u NMOS, two 1.2u PMOS in series) and a 2.5u chain PMOS
give 48 ps a step at tt, 1.08 V, 125 C.

**A pre-gate of PCH_B and RD made the sense start late.** PCH_B's slow edge across 16 columns
reached the pre-gate's output after REP, so DL_B waited for it. REP, PCH_B and RDOK now sit in
one 3u stack, with REP next to the output.

**The step from code 7 to 6 was 14 ps** in the first trim runs, against 48 ps between the other
codes. Code 7 entered at the stage that drives the SAE driver, so the entry's slow edge met the
heaviest load only there. Two stages without an entry now follow stage 7, so every code's entry
edge meets a stage inverter; they also give the base delay that puts the 90 mV crossing at tt
between codes 3 and 5. Without any base delay read_path gave 51.6 mV at code 3 (tt, 1.08 V,
125 C); with stages 8 and 9, make trim of 2026-12-26 read 175.1 mV at code 4 and 75.1 mV at
code 5 there. The first trim run was stopped and started again.

**The word line stayed on 1.01 ns after SAE** at ss, 1.08 V, -40 C (the review estimated 0.7
ns): SAE, its inverter, the NAND3 with a 0.4u pull-up into the 3u WLEN driver, a 0.8u WLEN
pull-down into 16 NAND3 inputs, the decoder's 0.6u NAND3 pull-up and a 1u WL driver NMOS. SAE
now ends WLEN in one gate (a NOR3 of WENB, SAE and RST with a 12u SAE NMOS), the decoder's WLEN
PMOS is 3u and its driver NMOS 6u: 0.19 ns at ss, both temperatures (periph_timing). The larger
WLEN net costs the word line's rise about 0.2 ns at ss and raises supply_current from 273.8 to
286.3 uA at tt, and hold leakage from 36.2 to 38.4 nA a bit at ff, 1.32 V, 125 C (CI runs of
commits 3df4e1d and 7216d9f).

**periph_timing timed no word line at code 7:** SAE now ends the word line before it reaches
50%, as a fast code should. The bench times the word line and the order at code 0, and SAE alone
at code 7. The model's periphery deck does the same (its code-7 read comes third, because the
first read after the operating point timed WLEN to SAE 3.7 ps slow).

## Periphery layout

**The ABBA rows did not fit the 5.0 um pitch with full dummies.** Four 0.5 um gates and
their contact rows take 4.2 um, and a dummy of the gate's length at each end needs 1.1 um
more. Each column draws half of every end dummy at its edge, so two abutted columns form one
full dummy. The halves of the 0.25 um PMOS row were 0.125 um wide and failed Gat.a; every
half is now at least 0.13 um.

**Shared diffusion between kit devices failed Metal1 spacing.** The kit's generator puts each
contact row 0.11 um from its gate, so two devices that share a region overlap their cuts unless
the region is exactly 0.38 um, and at 0.72 um their Metal1 strips stand 0.08 um apart (M1.b).
Shared regions are 0.38 um or at least 0.72 um long, and the two strips of a long region are
joined in Metal1.

**A contact on a 0.13 um gate sits 0.045 um from its own drain's Metal1.** The SR latch and
the data inverter have their gates joined in poly between the PMOS and NMOS rows and contacted
once each, at staggered heights, or on a poly runner away from the drains.

**Poly over the VDD tie became a varactor.** The end of the write driver's inverter PMOS gate
reached the n+ tie of the top rail. Magic composes poly over n+ into a varactor, and its GDS
grew ThickGateOx over the whole well (TGO, NW.c1, Gat.a4). The rail moved up, which sets the
write driver at 3.7 um.

**Gates and ties failed the pSD rules at their drawn minimum.** pSD.j (0.30 um from an NFET
gate to pSD) failed at 0.30 um drawn, because the pSD that Magic writes around a substrate tie
is larger than the drawn tie. NMOS rows keep 0.37 um from a tie, and the inverter PMOS sits
far enough below the VDD tie that its pSD clears the tie (pSD.d1).

**The tail fed only its own half of the pair.** The tail's two fingers share a VSS source on
the axis, and each drain was wired to the pair's source region on its own side. LVS counted 14
NMOS against 10, because the pair's fingers were not in parallel. A Metal2 bar joins the two
TAIL regions.

**The two MID_BL ends of the pair were separate nets.** In one diffusion ABBA puts MID_BL at
both ends, and each end was wired only to the latch finger above it. A Metal1 bar under the
latch row joins them.

**Open:** the integration nodes carry unequal wiring. The MID_BL ends of the pair and the latch
lie under the bit-line tracks, so Magic extracts 5.6 fF of wiring on MID_BL against 4.0 fF on
MID_BLB. Their junction areas are equal (2.08 um2 each), and so is the junction capacitance of
the two latch nodes. Without mismatch at tt the extracted sense amplifier's offset is 2.17 mV,
against 3.42 mV for the schematic, so the layout moves it by -1.25 mV.

**The trim did nothing.** With the taps one loaded pair apart (about 100 ps at ss), one code
moved the split by 170 to 250 mV, so code 6 was chosen at every corner and codes 0 to 5 were
never needed (review case M1). DL_IN is now tap 7 itself, each further tap is one lightly
loaded pair, and the base pair and its dummy load are gone, so the fastest codes fire before the
word line and the 90 mV crossing at tt lies at code 4.

**A pair of minimum inverters could not make a 30 ps tap.** Two inverters loading each other
take 54 ps at tt in this kit, whatever their size, and 63 ps with a select gate on the tap. Only
the rising tap times SAE, so each pair is now skewed for it: a strong NMOS with a 0.15 um PMOS,
then a strong PMOS with a 0.15 um NMOS. A tap is 37 to 40 ps at tt, 59 to 63 ps at ss and 23 to
26 ps at ff (1.32 V, -40 C). The falling edge takes about 100 ps a pair at tt and has the whole
low phase to pass.

**The step across the two select groups was 20% wider than the others.** When the selected
input of a group NAND4 sits low in its stack, the output also charges the stack nodes above it.
The group NMOS are now 0.15 um, and codes 3 and 4 sit next to the outputs, so the steps at the
middle of the range, where the codes are chosen, carry no stack charge. The steps now differ by
about 10%.

**ctrl drew 42.8 uA and the delay line 19.3 uA at tt,** twice their lines of the budget. The
gate-by-gate bench (`make block-current`) showed that the drivers were sized for the first cut's
loads and the predecoder replica was a full copy. PCH_B, WLEN and WDEN with their outside loads
take 18.4 uA and SAE 7.7 uA, and none of that can be cut inside the two blocks. Everything else
was resized, the replica now runs at 0.2 of the predecoder's widths and loads (same delay, a
fifth of the charge), and the SAE driver is tapered so that it sees a sharp edge. ctrl now draws
25.6 uA and the delay line 12.8 uA, 38.4 uA together against the 30 uA that was aimed for.

## Benches and simulation

**Two mismatch seeds at ss, -40 C stop at the operating point.** In read_path with mismatch
(seeds 9 and 10 of 10) KLU gives NaN in the first iteration and gmin and source stepping fail.
ngspice's default solver finds seed 9's operating point and the read is correct (91.2 mV);
seed 10 fails with it too. The cause is not found (records, Macro mismatch; pending,
mismatch_cold_op).

**Node names built from loop variables were lost.** ngspice reads `$c.bl` as a variable named
`c.bl`, and `{$bit}[last]` in an `if` as list indexing. Names are now written `xcol{$c}.bl`, and
indexed values are copied with `let` before they are compared.

**Measures printed stray figures.** A `meas` in a .control block prints a `name = value` line,
which signoff reads as a figure. Every such measure is sent to /dev/null.

**A whole-macro run took 10 minutes for 52 ns.** Three things set it: a `tran` step of 10 ps,
which is also the largest step ngspice takes; the default sparse solver; reltol 1e-4. A 100 ps
step, KLU and reltol 1e-3 bring read_path to 2.4 minutes, with t_access moving by 2%. ngspice
also cuts trtol to 1 when XSPICE devices are present, which added half again to the macro
checker's time points; `xtrtol=7` keeps the analog tolerance.

**Some runs stopped with "timestep too small" near 1 ns,** on quiet nodes such as the clock
buffer's inner net or a trim pin, in about one run in twenty. The transient started from an
operating point with 272 latches balanced at mid-rail. The macro benches now give every storage
node and output latch a .nodeset (benches/power_up_*.sp, typed out by scripts/gen_power_up.tcl)
and add rshunt of 1 Tohm, which costs about 13 nA over the whole macro.

**Two read_path runs at sf, 1.08 V, -40 C still stopped with "timestep too small"** at 2.7 and
3.5 ns, on the clock net and its buffer's inner net, before the first clock edge, in the sweep of
every code at every corner for the datasheet (codes 3 and 6; 38 of 40 runs finished). The stop
repeats exactly in the same deck. The sparse solver runs it (4.8 min against about 2 for KLU) and
so does KLU with rshunt of 1e11 instead of 1e12, with the same figures to 0.01 mV (229.80 mV and
1.875 ns at code 3). read_path now sets rshunt to 1e11 after the shared pin file; the other
whole-macro benches keep 1e12, because hold_leak and supply_current measure current.

**read_path's split read 63 mV high, and code 4 missed the row at ss.** The transient's step
was bounded only by tran's 100 ps, and with ngspice's default trtol of 7 the step reached that
bound on the delay line's edges, so every stage came late and SAE with it. At ss, 1.08 V, -40 C
and code 4, the split at SAE was 131.9 mV with the 100 ps bound, 95.0 with 20 ps, 75.9 with
10 ps and 69.7 with 5 ps, and SAE came 1.579, 1.520, 1.501 and 1.496 ns after the clock.
reltol=1e-4 at 10 ps gave the same 75.9 mV, and trtol=1 at 100 ps gave 89.7. The datasheet's
waveform run, at 10 ps, showed it: 88 mV on column 0 where read_path had printed 131.9 as the
smallest. read_path now includes a source with a corner every 20 ps over the two timed reads
(benches/read_grid.sp), which bounds the step there: 69.9 mV, within 2 mV of the 5 ps run, in
3.6 min against 2.1. The sweep of records/trim_sweep.md, the mismatch and crossed-corner records
and the first `make trim` were all taken before the grid and read high; `make trim` was run
again with it. The model's block decks now step at 10 ps.

**A 0 V ammeter in the sequencer's supply stalled supply_current.** The first copy for the
design-review case R4 put a 0 V source between the macro supply and the sequencer's supply pin.
That run did not finish within the bench's 30-minute time-out, twice, against 8 minutes for the
same bench without the source; the cause was not found. The case now gives the sequencer a
supply source of its own (tests/review/r4_sequencer_apart.patch), which finishes in about
10 minutes and measures the macro and the sequencer apart. The first copy is kept as a listed
miss.

**Review patches went stale and still applied.** When the d_cosim decks moved their pins into a
shared include, the R10 and R4 copies no longer matched the decks line for line, and `patch`
applied them with fuzz without a word. scripts/review_case.sh now applies with no fuzz, so a
stale copy stops the run, and every copy was written again against the current decks. The
shared parts of the macro benches (levels, solver options, the delay-line seed) now live in
benches/macro_pins.sp and benches/cosim_macro.sp, and snm and retention share one loop
(benches/snm_loop.sp); the expanded decks carry the same lines as before, and snm, retention
and read_path at ss, 1.08 V, -40 C gave the same figures.

**signoff sim ran eight decks at once.** Without `-j`, `signoff sim` takes every core, and a
sweep of eight trim codes at four supply and temperature ends started 24 whole-macro runs. Every
sweep and make target now passes `-j 1` or `-j 2`, and names the supply and temperature with
`--at` where a row's own `at` list would otherwise multiply the runs.

**An addressed row was counted as a glitch.** With the trim at code 4, read_path printed an
unaddressed word-line peak of 216 mV at ss, 1.08 V, -40 C, and 151 mV at 125 C, against 24 mV
at most in the first cut. A run with every word line written out (the read_path deck at that
corner, run in a run folder with `wrdata`) showed that no unaddressed row rose: the word line
of W0, written in the first cycle, stays on until 1.7 ns after the clock falls at ss, and the
bench's window for W0 opened 1.8 ns after that edge, on the tail of its fall. The windows for
W0 and W15 now open 3 ns after the clock falls; the same run then gives 14.0 mV. In the reads
of that run the word line was off before the clock fell.

**read_path's 20 ps grid stepped at 4.5 ps.** Each corner of the grid's source is a breakpoint,
after which ngspice cuts the step to a tenth of the distance to the next breakpoint and the
order to one, then at most doubles it, so every 20 ps took about 4.4 points (2, 4, 8 and 6 ps)
and the two 3.3 ns windows took 61% of the run (records/ci_cost.md). A 40 ps grid halves the
points but moved the split at fs, 1.08 V, -40 C by 7.2 mV; trtol of 1 or 2 with no grid moved
it by 18.7 and 32.8 mV; a bound of 1 ns outside the windows moved t_access by 14 ps. Only the
windows' ends moved: they stopped 0.27 ns after the last Q of the slowest end as timed from the
clock pin, with the grid's corners unchanged up to there. Timed from the clock source, which
the windows follow, that Q came 2.57 ns after the edge, so the windows closed only 26 ps after
it. The grid was later replaced (below).

**The macro checker's SAE came 40 ps late at ss.** Against a run of the same deck with a 10 ps
grid over the last read, the interval from word line 15's rise to SAE's was 197.4 against
157.7 ps at ss, 1.08 V, -40 C and 72.7 against 64.0 ps at fs, 1.32 V, 125 C: the 100 ps bound
delayed the delay line's edges as it had in read_path, so every read of the checker had more
split than the transistors give. Trapezoidal integration made it worse (280.8 ps at ss), a
1 ns bound left it where it was (196.8 ps), xtrtol of 1 took about twice the time points and
still gave 173.3 ps, xtrtol of 0.5 stopped at the first step, and a 40 ps grid over each read
gave 163.6 and 74.3 ps. A 20 ps grid over each read with a 1 ns bound elsewhere gave 158.8 and
67.3 ps, within 5 ps of the reference at both. Its windows began 0.3 ns after each clock edge,
after the tester's outputs move at 1.32 V (tflop 0.2 ns); they now start 50 ps before those
outputs move at every supply, and end 1.45 ns later, which cut the time points by 14% and gave
158.5 and 67.2 ps. In a clean clone's CI that deck took 21.1 to 22.7 min a run against 17.7
to 18.7 for the 100 ps bound on the same machine, about 20 core-minutes more over the six runs,
more than the other cuts saved; it was taken back. The checker keeps tran's 100 ps bound, its
reads carry about 60 mV more split than the transistors give at ss, and the gap stays on the
pending list (checker_sae_timing); read_path judges the split (records/ci_cost.md).

**read_path's split was 11 mV high at ff, and codes 4 at ff and fs were chosen on it.** The
20 ps grid had been compared only with the deck before it and with one 5 ps run at ss. Halving
the grid at the thinnest ends (ff and fs, 1.08 V, -40 C, code 4) gave 94.5, 84.8, 83.7 and
83.2 mV at ff for 20, 10, 5 and 2.5 ps, and 91.2, 88.6, 87.9 and 87.8 mV at fs. Each grid
corner is a breakpoint, so every step inside the grid was taken at order one, and the delay
line's edges came late. A 5 ps grid is converged (halving it moves the split by 0.45 mV and the
times by 0.11 ps at most) but costs three times the points. read_path now bounds its step with
three sines across capacitors and no breakpoints, two of them gated by SAE and by the Q pins so
that the fine step ends where the figures stop needing it at every corner, code and mismatch
sample. It is within 0.7 mV and 0.63 ps of the 2.5 ps grid at ff, fs and ss, and within 0.46 mV
and 0.41 ps of its own half step, for 1.3 to 1.9 times the old grid's points
(records/read_convergence.md). A sine bounds the step only while the step is already below its
period: entered with a 100 ps step, a 47 GHz sine let the steps stay at 60 to 100 ps, because
the sampled sine aliased. Each source therefore starts on the clock's corner, a breakpoint. With
the converged deck code 4 fails bitline_split at ff and fs, and `make trim` was run again.

**The model's block decks were not converged at their 10 ps step either.** Halving it moved ACC
to SAE by 2.2 ps in the periphery deck, the column's early split by 4.4 mV and the delay line's
code 0 by 3.1 ps, which is 7 to 14 mV of the model's split (3.26 mV a ps). Each deck now bounds
its step with a sine over the edges that it times, opening on a breakpoint of its own sources and
closed by a second sine of opposite sign after a whole number of periods, and 250 ps elsewhere.
Every figure is within 1 ps and 1 mV of the converged plain step, and the three decks take 263 s
against 394 s (records/model_convergence.md). The model's split at code 3 fell from 198.8 to
190.8 mV. A grid of corners was a fifth cheaper and also within 1 ps, but all its errors pushed
the model's split the same way, by 2.1 mV against 0.8 for the sines.

**A .nodeset did not hold the cells' data through the operating point.** hold_leak's first
version without writes seeded the alternating words with .nodeset, and every cell came out at
its metastable point (0.585 and 0.570 V at ff, 1.32 V, 125 C) after gmin stepping; why the
nodesets did not hold there was not looked into. With .ic the operating point is solved with
each storage node held, and the transient releases them.

## Model

**The first periphery deck took 7 minutes.** It loaded the control nets with 16 separate copies
of each column's leaves and stepped at 10 ps with reltol 1e-4. A version with one instance of
each leaf and m=16 ran in 15 to 30 s, but m on a subcircuit of the project's own can be dropped
by ngspice without a word, so the copies are separate instances again, at reltol 1e-3 with KLU.

**The model's split was 44% below read_path's** (76 against 137 mV) with the block decks at
a 10 ps step. The block decks were moved to read_path's 100 ps bound, which brought the error to
22%, before read_path itself was found to read 63 mV high with that bound (Benches and
simulation). With read_path's time grid, the block decks went back to a 10 ps step, which was
not converged either (Benches and simulation).

**The sense decision was timed at the wrong node.** With the StrongARM's output node at
mid-rail as the decision, the time from there to Q still grew by 0.1 ns from a 200 mV to a
50 mV input, so t_out was not a constant. The decision is now timed at HOLD_B, the SR latch's
output, and HOLD_B to Q is 84 to 120 ps at either input.

**The falling decision was not found.** `meas ... targ ... fall=1` counts edges from time zero,
and the losing StrongARM node crosses mid-rail in the first decision too. The second
decision's targets now carry td=10n.

**Strings in ngspice `if` conditions compare as vectors.** `if $delay = late` never held, so
both reads of the column deck used the early delay. The loops now run over numbers.

**A bit cell drawn with narrow access devices does not move the split much.** With both access
devices at 0.16 um instead of 0.30 um, the column deck's slope S fell by 15% (3071 to
2627 mV/ns), the model's split at code 4 from 106.6 to 91.6 mV, and read_path's split moved
from 137.0 to 138.6 mV. Those runs were made with the 100 ps bound on the step, which put SAE
late (Benches and simulation), so read_path's split then held the StrongARM's kickback as SAE
started to rise. The planted model fault was a slower WLEN driver in ctrl, which delayed the
word line against SAE. Drawn at 2 um instead of 3 um, it took 53 mV off the model's split at
code 3 (164.5 mV, still above 90), so the patch drew it at 1 um, where the word line came after
SAE.

**The WLEN fault stopped delaying the word line against SAE** once SAE was timed from the
word-line enable (design review D2): a slower WLEN moves the word line and, through the model's
t_wlen, SAE with it, so only WLEN's slope is left. The WLEN gate's PMOS drawn at 4.5 um instead
of 10 um left the model's split at 174.2 mV (tt, code 3); at 4 um and below, the word line of the
periphery deck fell outside its fine-step window and the deck stopped with an error, which
catches nothing by the figure. The planted fault is now a narrow word-line driver PMOS in
row_decoder (tests/faults/wl_driver_narrow.patch): drawn at 1.5 um instead of 4 um, it gives
55.8 mV (model_split at tt, runs of 2026-12-26).

## Trim

**The trim stopped after its first run.** The search asked, after each code, for the first code
of the table that passes at every end, and that check refuses a table in which a higher code has
no failing end, so it stopped on code 6, not yet run. The loop now stops at the first code that
passes at every end, judged on that code alone, and the whole table is checked once at the end.

**The trim kept code 4 at ff on the scaled wiring while the nominal wiring failed it.** It
searched on the column's wiring scaled to the corner and ran the nominal wiring only at the code
it had kept, so at ff (wiring 0.9, less capacitance, more split) code 4 passed with 98.7 mV where
the nominal wiring that signoff simulates gave 83.6 mV on the converged deck. A code now passes
only when both wirings reach 90 mV at all four ends, the thinner wiring first; at a wiring
factor of 1.0 the two are one netlist and each end runs once. March C- ran at the corner's own
supply and temperature, never where the code is thinnest; it now runs at the chosen code's
thinnest end, in the wiring that is thinnest there.

**A run that could not finish counted as a failing code** (design review D9). The trim marked
any log line with an error, an abort or a too-small step as an error, and the search stepped past
every code that did not pass, so a run with no operating point made the code slower; two test
cases wrote this in. Each run is now judged pass, short, wrong (an output that did not switch) or
error, and an error stops the corner with its run and cause named; codes.csv is then not written.
After a failed operating point ngspice still ran the control block, and read_path printed a split
of 10000 mV with exit status 1: the judge reads the log, not only the figure.

**seq_bench ran the model at TRIM = 4,** a code that the new sense timing leaves with no split:
4026 failures. The bench now takes tt's code from trim/codes.sp (design review D14).

## Recipes

**`make checker` failed at once on a fresh clone.** The recipe wrote its own log into the folder
that it then gave signoff as --out, and signoff refuses an output folder that holds files it did
not write. The log now goes beside the folder, and `make test` runs the same recipe on a short
bench (tests/cases/checker_short.toml: two words written and read on the whole macro) and checks
that both words are printed as they are read.
