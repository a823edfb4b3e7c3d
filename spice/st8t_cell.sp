* ST8T bit cell
* Two half leaves cross-coupled; stored 1 means q high (BL side high).
*
* Sizes (all L = 0.13u, widths rounded to 10 nm, minimum 0.15u)
*   NA = NB = 0.30u      access, first cut
*   P1 = P2 = 0.30u      pull-up ratio 1: P = access
*   N1 = 0.60u           cell ratio 2: N1 = 2 x NA
*   N2a = N2b = 1.20u    2 x N1 each, so the stack equals N1
*   NF = 0.16u           Schmitt feedback, from the beta ratio below
*
* Feedback device from the switching point of the Schmitt inverter
*   beta1/beta3 = ((VDD - VSPH)/(VSPH - VTHN))^2
*   beta1 = N2a (W/L = 1.20/0.13), beta3 = NF
*   VTHN = 0.451 V: sg13_lv_nmos 1.20u/0.13u at tt, VGS at
*          ID = 100 nA x W/L, VDS = 50 mV (benches/vthn.sp)
*   VDD = 1.2 V, VSPH = 0.65 V (just above VDD/2)
*   beta1/beta3 = (0.55/0.199)^2 = 7.64, NF = 1.20u/7.64 = 0.157u -> 0.16u
*   VSPH = 0.63 V would need NF = 0.12u, below the minimum width.
*   Measured at tt 1.2 V, word line off: VSPH = 0.657 V, VSPL = 0.556 V.

.subckt st8t_cell WL BL BLB VDDC VSS
* plain half drives q, Schmitt half drives qb
Xplain WL BL qb q VDDC VSS st8t_half_plain
Xst WL BLB q qb VDDC VSS st8t_half_st
.ends st8t_cell
