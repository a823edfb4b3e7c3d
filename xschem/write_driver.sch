v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line write driver} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -120 220 0 0 {name=p1 lab=WDEN}
C {ipin.sym} -420 0 0 0 {name=p2 lab=D}
C {iopin.sym} 60 -120 0 1 {name=p3 lab=BL}
C {iopin.sym} 260 -120 0 1 {name=p4 lab=BLB}
C {iopin.sym} -280 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 260 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MPINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -60 0 1 {name=l1 lab=VDD}
T {data inverter, light: 2 um of gate to drive} -240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBLD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {BL stack, data: D = 0 pulls BL to 0; 20 fF in 0.1 ns} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNBLE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
T {BL stack, enable at the foot} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNBLBD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=VSS}
T {BLB stack, data: D = 1 pulls BLB to 0} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MNBLBE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l6 lab=VSS}
T {BLB stack, enable at the foot} 260 110 0 0 0.2 0.2 {}
N -280 -90 -280 -140 {}
N -280 -30 -280 30 {}
N -280 90 -280 260 {}
N -280 260 220 260 {}
N -320 -60 -340 -60 {}
N -340 -60 -340 60 {}
N -340 60 -320 60 {}
N -420 0 -340 0 {}
C {lab_wire.sym} -280 0 0 1 {name=l7 lab=DB}
N -280 0 -20 0 {}
N 20 -30 20 -120 {}
N 20 -120 60 -120 {}
N 20 30 20 90 {}
C {lab_wire.sym} 20 60 0 1 {name=l8 lab=NBL}
N 20 150 20 260 {}
N 220 -30 220 -120 {}
N 220 -120 260 -120 {}
N 220 30 220 90 {}
C {lab_wire.sym} 220 60 0 1 {name=l9 lab=NBLB}
N 220 150 220 260 {}
N -340 -60 -340 -180 {}
N -340 -180 160 -180 {}
N 160 -180 160 0 {}
N 160 0 180 0 {}
N -20 120 -40 120 {}
N -40 120 -40 220 {}
N -40 220 160 220 {}
N 160 220 160 120 {}
N 160 120 180 120 {}
N -120 220 -40 220 {}
