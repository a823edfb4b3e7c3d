v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ST8T Schmitt half} -160 -400 0 0 0.4 0.4 {}
T {NF from beta(N2)/beta(NF) = ((VDD - VSPH)/(VSPH - VTHN))^2} -160 -360 0 0 0.2 0.2 {}
T {VDD = 1.2 V, VTHN = 0.451 V (tt, 1.2u/0.13u, 100 nA x W/L at VDS = 50 mV)} -160 -340 0 0 0.2 0.2 {}
T {VSPH = 0.65 V: (0.55 / 0.199)^2 = 7.64, NF = 1.20u / 7.64 = 0.157u -> 0.16u} -160 -320 0 0 0.2 0.2 {}
T {VSPH = 0.63 V would need NF = 0.12u, below the 0.15u minimum} -160 -300 0 0 0.2 0.2 {}
T {PR = 1: P2 = NB, weak for writes} 80 -160 0 0 0.2 0.2 {}
T {2 x N1: stack = N1, CR = 2} 80 -20 0 0 0.2 0.2 {}
T {2 x N1, as N2a} 80 90 0 0 0.2 0.2 {}
T {beta ratio 7.64: VSPH = 0.65 V} 360 60 0 0 0.2 0.2 {}
T {access, equal to NA} 590 -140 0 0 0.2 0.2 {}
N -160 -230 560 -230 {lab=WL}
N 560 -230 560 -100 {lab=WL}
N -160 -190 20 -190 {lab=VDDC}
N 20 -190 60 -190 {lab=VDDC}
N 60 -190 300 -190 {lab=VDDC}
N 20 -190 20 -150 {lab=VDDC}
N 20 -120 60 -120 {lab=VDDC}
N 60 -190 60 -120 {lab=VDDC}
N 300 -190 300 -10 {lab=VDDC}
N -20 -120 -60 -120 {lab=IN}
N -60 -120 -60 0 {lab=IN}
N -60 0 -20 0 {lab=IN}
N -60 0 -60 50 {lab=IN}
N -60 50 -60 100 {lab=IN}
N -60 100 -20 100 {lab=IN}
N -160 50 -60 50 {lab=IN}
N 20 -90 20 -60 {lab=OUT}
N 20 -60 20 -30 {lab=OUT}
N 20 -60 240 -60 {lab=OUT}
N 240 -60 240 20 {lab=OUT}
N 240 20 260 20 {lab=OUT}
N 240 -60 440 -60 {lab=OUT}
N 440 -60 530 -60 {lab=OUT}
N 440 -60 440 0 {lab=OUT}
N 20 30 20 50 {lab=X}
N 20 50 20 70 {lab=X}
N 20 50 300 50 {lab=X}
N 590 -60 660 -60 {lab=BLB}
N 20 130 20 170 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 60 0 60 100 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 60 100 60 170 {lab=VSS}
N 300 20 340 20 {lab=VSS}
N 340 20 340 170 {lab=VSS}
N 560 -60 560 170 {lab=VSS}
N -160 170 20 170 {lab=VSS}
N 20 170 60 170 {lab=VSS}
N 60 170 340 170 {lab=VSS}
N 340 170 560 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=P2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N2a l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=N2b l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 20 0 0 {name=NF l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 1 0 {name=NB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -160 -230 0 0 {name=p1 lab=WL}
C {iopin.sym} 660 -60 0 0 {name=p2 lab=BLB}
C {ipin.sym} -160 50 0 0 {name=p3 lab=IN}
C {iopin.sym} 440 0 0 0 {name=p4 lab=OUT}
C {iopin.sym} -160 -190 0 1 {name=p5 lab=VDDC}
C {iopin.sym} -160 170 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 160 50 0 0 {name=l1 lab=X}
