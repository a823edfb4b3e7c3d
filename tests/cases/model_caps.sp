* capacitors of two subcircuits with the same net names
.subckt column WL0 SAE Q VDD VSS
X0 bl WL0 q0 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 WL0 VSS 1.5f
Cw1 SAE WL0 0.25f
cw2 VSS SAE 2e-15
Cw3 bl blb 3.0e-16
Cw4 bl VSS 0.001p
C5 SAE Q 500a
.ends column
.subckt other WL0 SAE
Cw0 WL0 0 100f
Cw1 SAE 0 100f
.ends other
