v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ST8T plain half: inverter P1/N1, access NA} -200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=P1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PR = 1: P1 = NA, weak for writes} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=N1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CR = 2: N1 = 2 x NA, read SNM} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=NA l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access, sets read current} 240 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 1 {name=p1 lab=VDDC}
C {lab_pin.sym} 20 -60 0 1 {name=p2 lab=VDDC}
C {lab_pin.sym} -20 -60 0 0 {name=p3 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=p5 lab=OUT}
C {lab_pin.sym} -20 60 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=p9 lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=p10 lab=WL}
C {lab_pin.sym} 220 30 0 1 {name=p11 lab=OUT}
C {lab_pin.sym} 220 0 0 1 {name=p12 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p13 lab=WL}
C {iopin.sym} -200 -120 0 0 {name=p14 lab=BL}
C {ipin.sym} -200 -100 0 0 {name=p15 lab=IN}
C {iopin.sym} -200 -80 0 0 {name=p16 lab=OUT}
C {iopin.sym} -200 -60 0 0 {name=p17 lab=VDDC}
C {iopin.sym} -200 -40 0 0 {name=p18 lab=VSS}
