# ST8T bit cell

Schmitt-trigger 8T static bit cell of clinch-array, IHP SG13G2, sg13_lv MOS only.
Two leaves, a plain half and a Schmitt half, cross-coupled in `spice/st8t_cell.sp`.
Stored 1 means q high (BL side high).

## Ports

| cell | ports, in order |
|---|---|
| st8t_half_plain (xschem) | WL BL IN OUT VDDC VSS |
| st8t_half_st (xschem) | WL BLB IN OUT VDDC VSS |
| st8t_cell (SPICE) | WL BL BLB VDDC VSS; internal nets q (plain OUT) and qb (Schmitt OUT) |

NMOS bodies at VSS, PMOS bodies at VDDC.

## Devices (L = 0.13u throughout)

| device | half | W | reason |
|---|---|---|---|
| NA | plain | 0.30u | access to BL, first cut |
| P1 | plain | 0.30u | pull-up ratio 1 (P1 = NA) |
| N1 | plain | 0.60u | cell ratio 2 (N1 = 2 x NA) |
| NB | Schmitt | 0.30u | access to BLB, equal to NA |
| P2 | Schmitt | 0.30u | pull-up ratio 1 (P2 = NB) |
| N2a, N2b | Schmitt | 1.20u each | 2 x N1, so the stack equals N1: cell ratio 2 |
| NF | Schmitt | 0.16u | feedback, beta ratio 7.64 for VSPH = 0.65 V |

Feedback width from beta(N2a)/beta(NF) = ((VDD - VSPH)/(VSPH - VTHN))^2 with VDD = 1.2 V,
VSPH = 0.65 V and VTHN = 0.451 V (constant current 100 nA x W/L at VDS = 50 mV, 1.20u/0.13u,
tt, `benches/vthn.sp`): (0.55/0.199)^2 = 7.64, NF = 1.20u / 7.64 = 0.157u, rounded to 0.16u.
A VSPH of 0.63 V would need 0.12u, below the 0.15u minimum.

## Transfer curves

![transfer](st8t_transfer.png)

Word line off. Made by `tests/cases/st8t_transfer.sp` and `scripts/plot_transfer.py`.

| corner | plain VM | Schmitt VSPH | Schmitt VSPL | hysteresis |
|---|---|---|---|---|
| tt 1.20 V 25 C | 0.545 V | 0.657 V | 0.556 V | 101 mV |
| ss 1.08 V -40 C | 0.511 V | 0.633 V | 0.516 V | 117 mV |
| fs 1.08 V 125 C | 0.447 V | 0.550 V | 0.462 V | 88 mV |

## Static noise margins

Seevinck's method on the two half leaves (loop opened by two series DC sources), both
states on the same instances, the smaller one reported. The plain half sets the margin of
state 1; the Schmitt half's raised trip point guards state 0.

| figure | condition | value | limit |
|---|---|---|---|
| read SNM | tt 1.08 V 25 C | 252.6 mV (state 1; state 0: 343.0 mV) | >= 140 mV |
| read SNM | ss 1.08 V -40 C | 278.4 mV | >= 140 mV |
| read SNM | ff 1.08 V -40 C | 249.2 mV | >= 140 mV |
| read SNM | sf 1.08 V -40 C | 282.9 mV | >= 140 mV |
| read SNM | fs 1.08 V 125 C | 204.6 mV | >= 140 mV |
| read SNM, worst of 40 samples | tt 1.08 V | 228.1 mV (sigma 9.4 mV) | >= 70 mV |
| read SNM, worst of 40 samples | fs 1.08 V 125 C | 180.9 mV (sigma 9.2 mV) | informational |
| read SNM | tt 1.32 V / fs 1.32 V 125 C | 296.5 / 238.8 mV | informational |
| hold SNM on 0.8 V, word line off | tt / ss / ff / sf / fs | 341.2 / 358.0 / 344.5 / 351.0 / 299.8 mV | > 0 |
| hold SNM on 0.8 V, worst of 40 samples | tt / fs | 329.7 / 285.9 mV | > 0 |

## Standby leakage

One cell, word line off, bit lines and rail at the supply, larger of the two states
(`benches/cell_leak.sp`): 0.11 nA at tt 1.2 V 25 C, 0.37 nA at ff 1.32 V -40 C, 5.1 nA at
fs 1.32 V 125 C, 15.3 nA at ff 1.32 V 125 C (cells' share of the macro budget: 24 nA per bit).

## Benches

| bench | figure | run |
|---|---|---|
| benches/snm.sp | read_snm_mv | `signoff sim signoff/clinch.toml snm` (all corners at 1.08 V and 40 samples) |
| benches/retention.sp | hold_snm_mv | `signoff sim signoff/clinch.toml retention` |
| benches/cell_leak.sp | leak_na | `signoff sim scripts/cell.toml cell_leak --corner fs --samples 0` |
| benches/vthn.sp | vthn_v | `signoff sim scripts/cell.toml vthn --corner tt` |

Each bench takes about 1 s a run on one core. Any state that is not the seeded one at zero
noise, or that survives a noise of the full rail, stops the run with an error.
