v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge and equalize} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -100 120 0 0 {name=p1 lab=PCH_B}
C {iopin.sym} -100 60 0 0 {name=p2 lab=BL}
C {iopin.sym} 320 60 0 1 {name=p3 lab=BLB}
C {iopin.sym} 120 -120 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VDD}
T {pull-up: 20 fF from 0 V in 0.2 ns at ss} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 1 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=VDD}
T {pull-up, same as BL for symmetry} 280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MPEQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l3 lab=VDD}
T {equalizer: evens the lines near VDD, where the pull-ups go weak} 160 140 0 0 0.2 0.2 {}
N 20 -30 20 -90 {}
N 20 -90 220 -90 {}
N 220 -90 220 -30 {}
N 120 -120 120 -90 {}
N 20 30 20 120 {}
N 20 120 120 120 {}
N -100 60 20 60 {}
N 220 30 220 210 {}
N 220 210 120 210 {}
N 120 210 120 180 {}
N 320 60 220 60 {}
N -20 0 -40 0 {}
N -40 0 -40 150 {}
N -40 150 80 150 {}
N -100 120 -40 120 {}
N 260 0 280 0 {}
N 280 0 280 -60 {}
N 280 -60 -40 -60 {}
N -40 -60 -40 0 {}
