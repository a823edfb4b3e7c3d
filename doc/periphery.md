# Periphery: row decoder, sense-enable delay line, phase control

Three static CMOS leaves on sg13_lv devices, drawn as xschem schematics that
`scripts/gen_schematics.py` writes (`make schematics`): `xschem/row_decoder.sch` and
`xschem/delay_line.sch` with a label on every pin, `xschem/ctrl.sch` with wires, gate by gate.
Bench: `benches/periph_timing.sp`. Plots: `make periph-plots`.

## Pins

| leaf | port order |
|---|---|
| row_decoder | AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 ... WL15 VDD VSS |
| delay_line | DL_B TRIM0 TRIM1 TRIM2 SAE VDD VSS |
| ctrl | ACC RD WR SAE RST_N PCH_B WLEN WDEN DL_B VDD VSS |

## Function

- row_decoder: address inverters, two 2:4 predecoders (NAND2 and a line driver each; lines
  P0k from AQ1:0 and P1k from AQ3:2, each with 40 um of wire), then for word n = 4*AQ[3:2] +
  AQ[1:0] a NAND3 of WLEN, P1(n/4), P0(n%4) and an inverter driver. WLn is high only for
  address n while WLEN is high.
- ctrl:
  - PCH_B = ACC or WLEN or WDEN (NOR3 and driver): precharge turns off with ACC and turns on
    only after WLEN and WDEN have both fallen, sensed on the nets themselves.
  - WLEN = NOR3(WENB, SAE, RST), with WENB = NAND2(REP, PCH_B). REP is a replica of one
    predecoder path from ACC (address inverter, NAND2, line driver, with the loads of the real
    ones), so WLEN trails the decoded address even when an address bit arrives with ACC. SAE
    ends WLEN in one gate in a read, REP falling ends it when ACC falls, and RST (RST_N
    through one inverter) ends it at once, before the sequencer's flops can move AQ.
  - WDEN = WR and PCH_B and (ACC or WLEN), and not RST: rises after PCH_B is high, falls
    after WLEN and before PCH_B (PCH_B waits for it), and falls at once on reset.
  - DL_B, the start of the sense timing, falls with the word-line enable's own inputs: a
    three-high NMOS stack of REP, PCH_B and RDOK (RD and RST_N) beside WENB's gate, so the
    delay line starts only in a read whose word line has started, and never after a reset.
    Once SAE has risen, SAE and ACC hold DL_B low until ACC falls, so SAE is never cut short.
- delay_line: TRIM is decoded into eight one-hot selects (SELB0 to SELB7, static). DL_B
  enters the chain at stage TRIM. Each stage is an OAI21 and an inverter: stage k fires when
  DL_B falls with SELBk low, or when stage k - 1 has fired. Stages 8 and 9 have no entry and
  drive SAE through two inverters. Every code passes one entry gate, stages 8 and 9 and the
  driver, and code k passes 7 - k more stages; the entry's slower edge always meets a stage
  inverter, so the steps are even (47.5 to 47.9 ps at tt, 1.08 V, 125 C), and stages 8 and 9
  are the base delay that puts the 90 mV crossing at tt between codes 3 and 5. 0 is the slowest code, so a part with unprogrammed (low)
  TRIM pins is safe. The chain restores through narrow devices when DL_B rises in the low
  phase. TRIM is static: change it only while ACC is low.

Order at each access: PCH_B up, then WLEN (and WDEN in a write) and DL_B in a read; WLEN down
(on SAE in a read, on ACC in a write), then WDEN, then PCH_B; DL_B and SAE after ACC falls.

## Sizes (L = 0.13 um throughout)

| block | device | W (um) | reason |
|---|---|---|---|
| row_decoder | address inverter N/P | 1 / 2 | drives two NAND2 inputs |
| row_decoder | predecode NAND2 N/P | 1.5 / 1 | 2-stack, falling edge selects |
| row_decoder | predecode driver N/P | 1.5 / 3 | 4 NAND3 gates and 40 um (6.8 fF) |
| row_decoder | word NAND3 N, P (WLEN), P (predecode) | 1.5, 3, 0.6 | 3-stack for the WL rise; the WLEN PMOS ends the line after SAE |
| row_decoder | WL driver N/P | 6 / 4 | 32 access gates (0.30/0.13) and 8 fF; the NMOS for the turn-off |
| ctrl | NOR3 (PCH_B) N/P | 0.5 / 0.8 | fast fall releases precharge; slow rise only starts it |
| ctrl | PCH_B driver N/P | 0.8 / 2.5 | 16 x 2.5 um of PMOS gate and 8.5 fF |
| ctrl | replica | as the predecoder | plus dummy gates of one NAND2 input and four NAND3 inputs, 1.36 fF |
| ctrl | REP inverter N/P | 0.5 / 1 | drives both enable gates |
| ctrl | NAND2 (WENB) N/P | 2 / 1 | 2-stack: the WLEN rise is on the read path |
| ctrl | NOR3 (WLEN) P: RST, SAE, WENB | 20, 16, 10 | RST and SAE are static while WLEN rises, so they are wide |
| ctrl | NOR3 (WLEN) N: RST, SAE, WENB | 4, 12, 2 | SAE ends 16 NAND3 inputs and 40 um within 0.1 ns at ss |
| ctrl | RST inverter N/P | 1.5 / 4 | the two enable gates' RST inputs, about 35 fF |
| ctrl | sense start: stack N, parallel P, hold P, hold N | 3, 1.5, 3, 0.5 | DL_B falls with WENB; the hold only keeps it |
| ctrl | NOR2 (ACC or WLEN) N/P, NOR3 (WDEN) N/P | 0.3 / 0.6, 0.3 / 0.8 | WDEN timing is not on the read path |
| ctrl | NOR2 (WDEN) N/P | 1.5 / 6 | 16 x 2 um of NMOS gate and 8.5 fF |
| delay_line | TRIM inverter, select NAND3 | minimum | static |
| delay_line | stages 8 and 9 | as the others, entry off | base delay, about 95 ps at tt, 1.08 V, 125 C |
| delay_line | stage OAI21: entry P (two in series), chain P, chain N, entry N | 1.2, 2.5, 0.5, 0.4 | a fast rise through the chain PMOS; the rest restores in the low phase |
| delay_line | stage inverter N/P | 1 / 0.3 | fast fall, weak pull-up |
| delay_line | SAE driver N/P | 2 / 1, then 4 / 16 | 16 sense amplifiers, 80 um and the WLEN gate's SAE inputs, about 110 fF |

## Timing (benches/periph_timing.sp)

Read word 15, read word 0, write word 5, read word 10 at 100 MHz; inputs through
sg13g2_buf_2 with 50 ps edges, RST_N high; word lines loaded with 32 access gates and 8 fF each,
PCH_B, WDEN and SAE with the gates of 16 columns and 50 um of wire. A first pass at TRIM = 0
gives t_wl (ACC 50% to the selected WL 50%, worst read), t_sae0 (ACC to SAE), t_wl_off (SAE's
rise to the word line's fall, worst read), the order checks and the glitch (highest excursion of
any word line outside its own access); a second pass at TRIM = 7 gives t_sae, where SAE ends the
word line before it reaches 50%. Step = (t_sae0 - t_sae) / 7. Runs of 2026-12-26 (`signoff sim
signoff/clinch.toml periph_timing --corner C --at vdd=V --at temp=T`):

| corner | VDD (V) | T (C) | t_wl (ns) | t_sae, code 7 (ns) | SAE - WL (ps) | t_sae0 (ns) | step (ps) | t_wl_off (ns) | glitch (mV) | order_ok |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 25 | 0.635 | 0.607 | -27 | 0.871 | 38 | 0.121 | 1.4 | 1 |
| ss | 1.08 | -40 | 1.023 | 0.971 | -53 | 1.387 | 59 | 0.191 | 1.4 | 1 |
| ff | 1.32 | -40 | 0.420 | 0.402 | -18 | 0.577 | 25 | 0.080 | 1.7 | 1 |
| sf | 1.08 | -40 | 0.789 | 0.759 | -30 | 1.093 | 48 | 0.150 | 1.3 | 1 |
| fs | 1.32 | 125 | 0.574 | 0.548 | -27 | 0.784 | 34 | 0.105 | 1.5 | 1 |
| ss | 1.08 | 125 | 1.013 | 0.973 | -41 | 1.394 | 60 | 0.190 | 1.3 | 1 |
| fs | 1.08 | 125 | 0.824 | 0.786 | -38 | 1.125 | 48 | 0.151 | 1.3 | 1 |

The word line ends within 0.2 ns of SAE at every corner (0.191 ns at ss, 1.08 V, -40 C), where
it stayed on for 1.01 ns before (design review D7). Code 7 fires SAE 20 to 50 ps ahead of the
word line with these estimated loads, so the fast codes fail, as a trim's fast end should. The
word line now rises 0.24 ns later at ss, 1.08 V, -40 C than before (0.78 ns), because WLEN drives
the wider pull-ups that end it; the budget line of 0.8 ns from ACC to the word line is no longer
met with these loads, and read access keeps its margin (README, Results).

The two plots below were drawn before this ctrl and delay line (design review D2, D7); `make
periph-plots` has not been run on the new circuit.

![read and write phases at tt](periph_phases.png)

![ACC to SAE against TRIM](periph_trim.png)

## Use

- Netlists of the macro that simulate the delay line cold need `.nodeset v(dl_b)={vdd}` (or
  the net that drives DL_B): without it the operating point of the chain can fail gmin and
  source stepping at ss and ff, -40 C.
- The word-line wire (8 fF), the SAE, PCH_B and WDEN wire (8.5 fF) and the WLEN wire (6.8 fF)
  are loads outside the leaves; the predecode wires (6.8 fF each) are inside row_decoder.
- Bench run time at tt: about 2.4 minutes on one core (two transients of 40 ns).
