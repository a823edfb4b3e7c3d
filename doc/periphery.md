# Periphery: row decoder, sense-enable delay line, phase control

Three static CMOS leaves on sg13_lv devices, drawn as xschem schematics:
`xschem/row_decoder.sch` and `xschem/delay_line.sch` are typed out by
`scripts/gen_schematics.py` (`make schematics`); `xschem/ctrl.sch` is hand-written.
Bench: `benches/periph_timing.sp`. Plots: `make periph-plots`.

## Pins

| leaf | port order |
|---|---|
| row_decoder | AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 ... WL15 VDD VSS |
| delay_line | DL_IN TRIM0 TRIM1 TRIM2 SAE VDD VSS |
| ctrl | ACC RD WR SAE PCH_B WLEN WDEN DL_IN VDD VSS |

## Function

- row_decoder: address inverters, two 2:4 predecoders (NAND2 and a line driver each; lines
  P0k from AQ1:0 and P1k from AQ3:2, each with 40 um of wire), then for word n = 4*AQ[3:2] +
  AQ[1:0] a NAND3 of WLEN, P1(n/4), P0(n%4) and an inverter driver. WLn is high only for
  address n while WLEN is high.
- delay_line: an inverter chain from DL_IN; tap 7 after one pair, each further tap one pair
  later, tap 0 last. TRIM = k selects tap k through eight NAND4 (tap and the three code
  literals), two NAND4 (one for codes 0 to 3, one for 4 to 7) and a NOR2, then the SAE
  driver. The NOR2 has two half-width PMOS stacks with the inputs swapped, so both groups
  see the same stack; the group NAND4s have narrow NMOS so that a select low in the stack
  costs little more than one at the top; a dummy gate on the last tap loads it like the
  others. The steps are even to within about 10%. 0 is the slowest code, so a part with
  unprogrammed (low) TRIM pins is safe. Both edges pass through the line: SAE falls a line
  delay after DL_IN falls. TRIM is static: change it only while ACC is low.
- ctrl:
  - PCH_B = ACC or WLEN or WDEN (NOR3 and driver): precharge turns off with ACC and turns on
    only after WLEN and WDEN have both fallen, sensed on the nets themselves.
  - WLEN = REP and PCH_B and not SAE (NAND3 and driver). REP is a replica of one predecoder
    path from ACC (address inverter, NAND2, line driver, with the loads of the real ones), so
    WLEN trails the decoded address even when an address bit arrives with ACC. SAE turns WLEN
    off in a read; REP falling turns it off when ACC falls.
  - WDEN = WR and PCH_B and (ACC or WLEN): rises after PCH_B is high, falls after WLEN and
    before PCH_B (PCH_B waits for it).
  - DL_IN = ACC and RD. RD changes only while ACC is low, so DL_IN never pulses in a write.

Order at each access: PCH_B up, then WLEN (and WDEN in a write); WLEN down (on SAE in a read,
on ACC in a write), then WDEN, then PCH_B.

## Sizes (L = 0.13 um throughout)

| block | device | W (um) | reason |
|---|---|---|---|
| row_decoder | address inverter N/P | 1 / 2 | drives two NAND2 inputs |
| row_decoder | predecode NAND2 N/P | 1.5 / 1 | 2-stack, falling edge selects |
| row_decoder | predecode driver N/P | 1.5 / 3 | 4 NAND3 gates and 40 um (6.8 fF) |
| row_decoder | word NAND3 N/P | 1.5 / 0.6 | 3-stack for the WL rise; the fall has slack |
| row_decoder | WL driver N/P | 1 / 4 | 32 access gates (0.30/0.13) and 8 fF, about 22 fF |
| delay_line | chain inverter N/P | 0.5 / 1 | one pair with a NAND4 tap load is about 0.1 ns at ss |
| delay_line | dummy gate on the base pair N/P | 1 / 2 | puts tap 7 just after the word line |
| delay_line | dummy gate on tap 0 N/P | 0.5 / 1 | the last tap sees one more stage, as the others |
| delay_line | TRIM inverter N/P | 0.5 / 1 | static |
| delay_line | select NAND4 N/P | 1 / 0.5 | tap transistor next to the output |
| delay_line | group NAND4 N/P | 0.5 / 1.5 | narrow stack: little charge, even steps; PMOS for the SAE rise |
| delay_line | NOR2 N, P (two stacks of two) | 1.4, 2 | split stacks: both groups alike; NMOS into a 30 fF driver |
| delay_line | SAE driver N/P | 6 / 16 | 16 x 8 fF of sense amplifier and 8.5 fF |
| ctrl | NOR3 (PCH_B) N/P | 2 / 2 | fast fall releases precharge; slow rise only starts it |
| ctrl | PCH_B driver N/P | 3 / 8 | 16 x 2.5 um of PMOS gate and 8.5 fF |
| ctrl | PCH_B sense inverter N/P | 0.5 / 1 | one gate load |
| ctrl | replica | as the predecoder | plus dummy gates of one NAND2 input and four NAND3 inputs, 6.8 fF |
| ctrl | REP inverter, SAE inverter, WR inverter N/P | 0.5 / 1 | polarity only |
| ctrl | NAND3 (WLEN) N/P | 2 / 1 | WLEN rise is on the read path |
| ctrl | WLEN driver N/P | 2 / 8 | 16 NAND3 inputs and 40 um |
| ctrl | NOR2 (ACC or WLEN) N/P | 0.5 / 1 | WDEN timing is not on the read path |
| ctrl | NOR3 (WDEN) N/P | 0.5 / 1.5 | drives one small inverter |
| ctrl | WDEN buffer N/P | 1 / 2, then 4 / 8 | 16 x 2 um of NMOS gate and 8.5 fF |
| ctrl | NAND2 (DL_IN) N/P, inverter N/P | 1 / 1, 1 / 2 | first stage of the line |

## Timing (benches/periph_timing.sp)

Read word 15, read word 0, write word 5, read word 10 at 100 MHz; inputs through
sg13g2_buf_2 with 50 ps edges; word lines loaded with 32 access gates and 8 fF each, PCH_B,
WDEN and SAE with the gates of 16 columns and 50 um of wire. t_wl: ACC 50% to the selected
WL 50%, worst read. t_sae, t_sae0: ACC 50% to SAE 50% at TRIM = 7 and 0. Step = (t_sae0 -
t_sae) / 7. Glitch: highest excursion of any word line outside its own access.

| corner | VDD (V) | T (C) | t_wl (ns) | t_sae (ns) | SAE - WL (ps) | t_sae0 (ns) | step (ps) | glitch (mV) | order_ok |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 25 | 0.425 | 0.442 | +17 | 0.895 | 65 | 1.7 | 1 |
| ss | 1.08 | -40 | 0.675 | 0.696 | +21 | 1.416 | 103 | 1.2 | 1 |
| ff | 1.32 | -40 | 0.285 | 0.298 | +13 | 0.597 | 43 | 2.0 | 1 |
| sf | 1.08 | -40 | 0.538 | 0.564 | +26 | 1.131 | 81 | 1.3 | 1 |
| fs | 1.32 | 125 | 0.381 | 0.398 | +17 | 0.801 | 58 | 2.1 | 1 |
| ss | 1.08 | 125 | 0.671 | 0.699 | +27 | 1.410 | 102 | 1.5 | 1 |
| fs | 1.08 | 125 | 0.547 | 0.566 | +19 | 1.140 | 82 | 1.6 | 1 |

Budget: ACC to word line 0.8 ns at ss; met with 0.12 ns to spare. The fastest tap follows the
word line by 13 to 27 ps at every corner, because both paths are gates of the same kind.
Steps at ss, -40 C, from code 0 to 7 (first read, `make periph-plots`): 99, 101, 102, 113,
101, 102, 102 ps; the step between the two groups (3 to 4) is the widest.

![read and write phases at tt](periph_phases.png)

![ACC to SAE against TRIM](periph_trim.png)

## Use

- Netlists of the macro that simulate the delay line cold need `.nodeset v(dl_in)=0` (or the
  net that drives DL_IN): without it the operating point of the 16-stage chain fails gmin and
  source stepping at ss and ff, -40 C.
- The word-line wire (8 fF), the SAE, PCH_B and WDEN wire (8.5 fF) and the WLEN wire (6.8 fF)
  are loads outside the leaves; the predecode wires (6.8 fF each) are inside row_decoder.
- Bench run time at tt: about 2.4 minutes on one core (two transients of 40 ns).
