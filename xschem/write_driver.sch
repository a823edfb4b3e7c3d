v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line write driver} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=WDEN}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=D}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=MPINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data inverter, light: 2 um of gate to drive} -400 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 60 0 0 {name=l2 lab=D}
C {lab_pin.sym} -280 90 0 1 {name=l3 lab=DB}
C {lab_pin.sym} -280 60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l5 lab=DB}
C {lab_pin.sym} -320 180 0 0 {name=l6 lab=D}
C {lab_pin.sym} -280 210 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBLD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BL stack, data: D = 0 pulls BL to 0; 20 fF in 0.1 ns} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=NBL}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNBLE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BL stack, enable at the foot} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=NBL}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=WDEN}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNBLBD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BLB stack, data: D = 1 pulls BLB to 0} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=NBLB}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MNBLBE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BLB stack, enable at the foot} 240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 1 {name=l21 lab=NBLB}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=WDEN}
C {lab_pin.sym} 220 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l24 lab=VSS}
