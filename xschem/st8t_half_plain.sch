v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ST8T plain half} -160 -280 0 0 0.4 0.4 {}
T {PR = 1: P1 = NA, weak for writes} 80 -120 0 0 0.2 0.2 {}
T {CR = 2: N1 = 2 x NA, sets the read SNM} 80 90 0 0 0.2 0.2 {}
T {access, sets the read current} 390 -80 0 0 0.2 0.2 {}
N -160 -190 360 -190 {lab=WL}
N 360 -190 360 -40 {lab=WL}
N -160 -150 20 -150 {lab=VDDC}
N 20 -150 60 -150 {lab=VDDC}
N 20 -150 20 -110 {lab=VDDC}
N 20 -80 60 -80 {lab=VDDC}
N 60 -150 60 -80 {lab=VDDC}
N -20 -80 -60 -80 {lab=IN}
N -60 -80 -60 0 {lab=IN}
N -60 0 -60 80 {lab=IN}
N -60 80 -20 80 {lab=IN}
N -160 0 -60 0 {lab=IN}
N 20 -50 20 0 {lab=OUT}
N 20 0 20 50 {lab=OUT}
N 20 0 140 0 {lab=OUT}
N 140 0 330 0 {lab=OUT}
N 140 0 140 40 {lab=OUT}
N 390 0 460 0 {lab=BL}
N 20 110 20 150 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 150 {lab=VSS}
N -160 150 20 150 {lab=VSS}
N 20 150 60 150 {lab=VSS}
N 60 150 360 150 {lab=VSS}
N 360 0 360 150 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=P1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=N1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 1 0 {name=NA l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -160 -190 0 0 {name=p1 lab=WL}
C {iopin.sym} 460 0 0 0 {name=p2 lab=BL}
C {ipin.sym} -160 0 0 0 {name=p3 lab=IN}
C {iopin.sym} 140 40 0 0 {name=p4 lab=OUT}
C {iopin.sym} -160 -150 0 1 {name=p5 lab=VDDC}
C {iopin.sym} -160 150 0 1 {name=p6 lab=VSS}
