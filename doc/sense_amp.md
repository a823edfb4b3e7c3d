# sense_amp datasheet

StrongARM sense amplifier with an NMOS input pair for bit lines precharged to VDD, an SR latch
of two NAND2 that holds Q while the StrongARM resets, and an output inverter.
Schematic: xschem/sense_amp.sch. Bench: benches/sa_offset.sp.

## Ports

| port | dir | meaning |
|---|---|---|
| SAE | in | sense enable: low resets the StrongARM, rising edge decides |
| BL, BLB | in | bit lines, common mode near VDD |
| Q | out | 1 when V(BL) > V(BLB) at the SAE rise; held until the next SAE rise |
| VDD, VSS | supply | |

Power-up: Q is unknown until the first read.

## Devices (W/L in um, one instance each)

| device | W/L | reason |
|---|---|---|
| MN_TAIL | 2 / 0.13 | short L for speed; SAE load 6.5 fF in all |
| MN_BL, MN_BLB | 2 / 0.5 | input pair, 1 um2 each: about 6.5 mV of offset sigma |
| MN_LATCH_BL, MN_LATCH_BLB | 4 / 0.4 | 1.6 um2: with the input at VDD the pair is in triode when they turn on, so their offset reaches the input about 1:1 |
| MP_LATCH_BL, MP_LATCH_BLB | 2 / 0.25 | 0.5 um2; strong enough to restore the losing side |
| MP_RESET_* (4) | 0.3 / 0.13 | minimum; the low phase is 5 ns |
| MP_SET_INPUT, MP_RESET_INPUT | 0.7 / 0.13 | NAND trips near 0.45 V, below the losing side's dip |
| MP_SET_FEEDBACK, MP_RESET_FEEDBACK | 0.5 / 0.13 | latch keepers |
| MN_SET_*, MN_RESET_* (4) | 1 / 0.13 | NAND stacks of two, twice the width |
| MP_OUT / MN_OUT | 2 / 1 over 0.13 | 20 fF of wire plus sg13g2_inv_1 in about 0.12 ns at ss |

## Figures

Bench: the amplifier on two bit lines of 7 fF wire plus 16 off 0.30/0.13 access drains each,
set through 30 kOhm rhigh resistors from sources at VDD and VDD minus the split; SAE from a PWL
through sg13g2_buf_2; Q loaded with 20 fF and sg13g2_inv_1; Q preset to 0. offset_mv is bisected
in 12 halvings from +-80 mV within one run; t_sense_ns is SAE 50% to Q 50% with a 90 mV split.

| figure | corner | value | command |
|---|---|---|---|
| offset sigma, 40 samples | tt 1.2 V 25 C | 9.81 mV (mean +4.5, range -18.3 to +30.8) | `signoff sim signoff/clinch.toml sa_offset --corner tt --samples 40` |
| offset, nominal | tt | +3.42 mV | `... --corner tt --samples 0` |
| offset, nominal | ss 1.08 V -40 C | -0.80 mV | `... --corner ss --samples 0` |
| offset, nominal | ff 1.32 V -40 C | +4.08 mV | `... --corner ff --samples 0` |
| offset, nominal | sf 1.08 V -40 C | +1.00 mV | `... --corner sf --samples 0` |
| offset, nominal | fs 1.32 V 125 C | +4.63 mV | `... --corner fs --samples 0` |
| offset, nominal | fs 1.08 V 125 C | +4.20 mV | `... --corner fs --at vdd=1.08 --samples 0` |
| t_sense, 90 mV | tt | 0.463 ns (0.451 to 0.490 over 40 samples) | as above |
| t_sense, 90 mV | ss 1.08 V -40 C | 0.676 ns | |
| t_sense, 90 mV | ff | 0.302 ns | |
| t_sense, 90 mV | sf | 0.545 ns | |
| t_sense, 90 mV | fs 1.32 V 125 C | 0.462 ns | |
| t_sense, 90 mV | fs 1.08 V 125 C | 0.638 ns | |
| SAE load, charge / VDD | tt / ss | 6.5 / 6.1 fF | SAE current of an ideal ramp, integrated |

Bench time at tt on one core: 11 s per run (15 transients).

![offset](sense_amp_offset.png)

![read at ss](sense_amp_read_ss.png)

## Cautions

- Kickback: the input pair's channel charge pulls both bit lines down while SAE is high,
  by 0.26 V (ss) to 0.43 V (ff) in common mode, 23 to 28 mV more on the higher line; it
  returns when SAE falls. It is inside the measured offset and t_sense.
- The NAND latch loads LATCH_BL and LATCH_BLB differently with its state: with Q preset to 1
  the tt offset is -1.0 mV instead of +3.4 mV, a hysteresis of about 4.4 mV toward the old Q.
- At ss the losing latch node dips to about 0.55 V; the NAND inputs trip near 0.45 V.
- t_sense assumes an SAE edge like that of sg13g2_buf_2 driving one amplifier; the SAE driver
  of 16 amplifiers (about 110 fF with the wire) must give a comparable edge.

Plots: `python3 scripts/plot_sense_amp.py` after the tt 40-sample run and
`signoff sim signoff/clinch.toml sa_offset --corner ss --samples 0 --out build/signoff/sense_ss`.
