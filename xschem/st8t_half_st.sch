v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ST8T Schmitt half: P2, stack N2a/N2b, feedback NF, access NB} -200 -260 0 0 0.3 0.3 {}
T {NF from beta(N2)/beta(NF) = ((VDD - VSPH)/(VSPH - VTHN))^2} -200 -230 0 0 0.2 0.2 {}
T {VDD = 1.2 V; VTHN = 0.451 V (tt, 1.2u/0.13u, 100 nA x W/L at VDS = 50 mV)} -200 -215 0 0 0.2 0.2 {}
T {VSPH = 0.65 V: (0.55 / 0.199)^2 = 7.64; NF = 1.20u / 7.64 = 0.157u -> 0.16u} -200 -200 0 0 0.2 0.2 {}
T {VSPH = 0.63 V would need NF = 0.12u, below the 0.15u minimum} -200 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=P2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PR = 1: P2 = NB, weak for writes} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N2a l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x N1: stack of two = N1, CR = 2} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=N2b l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x N1, as N2a} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=NF l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {beta ratio 7.64: VSPH = 0.65 V} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=NB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access, equal to NA} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=p1 lab=VDDC}
C {lab_pin.sym} 20 -120 0 1 {name=p2 lab=VDDC}
C {lab_pin.sym} -20 -120 0 0 {name=p3 lab=IN}
C {lab_pin.sym} 20 -90 0 1 {name=p4 lab=OUT}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=X}
C {lab_pin.sym} 20 90 0 1 {name=p9 lab=X}
C {lab_pin.sym} -20 120 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 20 120 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=p13 lab=VDDC}
C {lab_pin.sym} 180 0 0 0 {name=p14 lab=OUT}
C {lab_pin.sym} 220 30 0 1 {name=p15 lab=X}
C {lab_pin.sym} 220 0 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=p17 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=p18 lab=WL}
C {lab_pin.sym} 420 30 0 1 {name=p19 lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=p20 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p21 lab=WL}
C {iopin.sym} -200 -140 0 0 {name=p22 lab=BLB}
C {ipin.sym} -200 -120 0 0 {name=p23 lab=IN}
C {iopin.sym} -200 -100 0 0 {name=p24 lab=OUT}
C {iopin.sym} -200 -80 0 0 {name=p25 lab=VDDC}
C {iopin.sym} -200 -60 0 0 {name=p26 lab=VSS}
