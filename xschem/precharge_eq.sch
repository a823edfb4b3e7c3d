v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge and equalize} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=PCH_B}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up: 20 fF from 0 V in 0.2 ns at ss} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, same as BL for symmetry} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPEQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equalizer: evens the lines near VDD, where the pull-ups go weak} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VDD}
