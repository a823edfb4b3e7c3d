v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} 300 240 0 0 {name=p1 lab=SAE}
C {ipin.sym} 120 120 0 0 {name=p2 lab=BL}
C {ipin.sym} 680 120 0 1 {name=p3 lab=BLB}
C {opin.sym} 1700 -60 0 0 {name=p4 lab=Q}
C {iopin.sym} 400 -230 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 330 0 0 {name=p6 lab=VSS}
T {tail and input pair} 620 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=MN_TAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 240 0 1 {name=l1 lab=VSS}
T {tail: short L; SAE load 6.5 fF in all} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=MN_BL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l2 lab=VSS}
T {pair: 1 um2, about 6.5 mV of offset sigma} 20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 120 0 1 {name=MN_BLB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 120 0 0 {name=l3 lab=VSS}
T {pair: equal to MN_BL} 620 110 0 0 0.2 0.2 {}
T {cross-coupled latch} 620 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN_LATCH_BL l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=VSS}
T {latch n: 1.6 um2, pair in triode passes its offset 1:1} -240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 1 {name=MN_LATCH_BLB l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l5 lab=VSS}
T {latch n: equal to MN_LATCH_BL} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -120 0 0 {name=MP_LATCH_BL l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -120 0 1 {name=l6 lab=VDD}
T {latch p: 0.5 um2, restores the high side} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -120 0 1 {name=MP_LATCH_BLB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -120 0 0 {name=l7 lab=VDD}
T {latch p: equal to MP_LATCH_BL} 620 -130 0 0 0.2 0.2 {}
T {reset while SAE low} -120 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -120 0 0 {name=MP_RESET_LATCH_BL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -120 0 1 {name=l8 lab=VDD}
T {reset: minimum, 5 ns low phase} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -120 0 1 {name=MP_RESET_LATCH_BLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 0 {name=l9 lab=VDD}
T {reset: equal pair} 780 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=MP_RESET_MID_BL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l10 lab=VDD}
T {reset: clears the integration node} -240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 60 0 1 {name=MP_RESET_MID_BLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 60 0 0 {name=l11 lab=VDD}
T {reset: equal pair} 780 50 0 0 0.2 0.2 {}
N 80 -150 80 -180 {}
N 80 -180 720 -180 {}
N 720 -180 720 -150 {}
N 240 -150 240 -180 {}
N 560 -150 560 -180 {}
N 400 -230 400 -180 {}
N 240 -90 240 -30 {}
N 560 -90 560 -30 {}
C {lab_wire.sym} 240 -40 0 0 {name=l12 lab=LATCH_BL}
C {lab_wire.sym} 560 -40 0 1 {name=l13 lab=LATCH_BLB}
N 240 30 240 90 {}
N 560 30 560 90 {}
C {lab_wire.sym} 240 50 0 0 {name=l14 lab=MID_BL}
C {lab_wire.sym} 560 50 0 1 {name=l15 lab=MID_BLB}
N 240 150 240 180 {}
N 240 180 560 180 {}
N 560 180 560 150 {}
N 400 180 400 210 {}
C {lab_wire.sym} 400 190 0 1 {name=l16 lab=TAIL}
N 400 270 400 330 {}
N 300 240 360 240 {}
N 120 120 200 120 {}
N 680 120 600 120 {}
N 200 -120 180 -120 {}
N 180 -120 180 0 {}
N 180 0 200 0 {}
N 600 -120 620 -120 {}
N 620 -120 620 0 {}
N 620 0 600 0 {}
N 240 -70 620 -70 {}
N 560 -50 180 -50 {}
N 80 -90 240 -90 {}
N 720 -90 560 -90 {}
N 80 90 240 90 {}
N 720 90 560 90 {}
N 80 30 80 10 {}
C {lab_pin.sym} 80 10 0 1 {name=l17 lab=VDD}
N 720 30 720 10 {}
C {lab_pin.sym} 720 10 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 40 -120 0 0 {name=l19 lab=SAE}
C {lab_pin.sym} 40 60 0 0 {name=l20 lab=SAE}
C {lab_pin.sym} 760 -120 0 1 {name=l21 lab=SAE}
C {lab_pin.sym} 760 60 0 1 {name=l22 lab=SAE}
T {SR latch of two NAND2, holds Q} 980 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MP_SET_INPUT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l23 lab=VDD}
T {set: trips near 0.45 V, below the losing dip} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MP_SET_FEEDBACK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -120 0 1 {name=l24 lab=VDD}
T {set: keeps HOLD high} 900 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 20 0 0 {name=MN_SET_FEEDBACK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 20 0 1 {name=l25 lab=VSS}
T {set: late input at the output} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 140 0 0 {name=MN_SET_INPUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 140 0 1 {name=l26 lab=VSS}
T {set: stack of two, 2x width} 880 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -120 0 1 {name=MP_RESET_INPUT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -120 0 0 {name=l27 lab=VDD}
T {reset side: equal to set side} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 1 {name=MP_RESET_FEEDBACK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l28 lab=VDD}
T {reset side: keeps HOLD_B high} 1260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 20 0 1 {name=MN_RESET_FEEDBACK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 20 0 0 {name=l29 lab=VSS}
T {reset side: late input at the output} 1400 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 1 {name=MN_RESET_INPUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 140 0 0 {name=l30 lab=VSS}
T {reset side: stack of two, 2x width} 1400 130 0 0 0.2 0.2 {}
T {output buffer, Q = not HOLD_B} 1540 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -120 0 0 {name=MP_OUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -120 0 1 {name=l31 lab=VDD}
T {out p: 20 fF wire and inv_1 in 0.12 ns at ss} 1640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 20 0 0 {name=MN_OUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 20 0 1 {name=l32 lab=VSS}
T {out n: half of MP_OUT} 1640 10 0 0 0.2 0.2 {}
N 1020 -150 1020 -180 {}
N 1020 -180 1600 -180 {}
N 1600 -180 1600 -150 {}
N 1140 -150 1140 -180 {}
N 1280 -150 1280 -180 {}
N 1400 -150 1400 -180 {}
C {lab_pin.sym} 1020 -180 0 0 {name=l33 lab=VDD}
N 1020 -90 1020 -60 {}
N 1020 -60 1140 -60 {}
N 1140 -60 1140 -90 {}
N 1080 -60 1080 -10 {}
C {lab_wire.sym} 1120 -60 0 1 {name=l34 lab=HOLD}
N 1080 50 1080 110 {}
C {lab_wire.sym} 1080 80 0 0 {name=l35 lab=STACK_SET}
N 1280 -90 1280 -60 {}
N 1280 -60 1400 -60 {}
N 1400 -60 1400 -90 {}
N 1340 -60 1340 -10 {}
C {lab_wire.sym} 1300 -60 0 0 {name=l36 lab=HOLD_B}
N 1340 50 1340 110 {}
C {lab_wire.sym} 1340 80 0 1 {name=l37 lab=STACK_RESET}
N 1080 170 1080 220 {}
N 1080 220 1600 220 {}
N 1600 220 1600 50 {}
N 1340 170 1340 220 {}
C {lab_pin.sym} 1600 220 0 1 {name=l38 lab=VSS}
N 980 -120 960 -120 {}
N 960 -120 960 140 {}
N 960 140 1040 140 {}
C {lab_pin.sym} 960 140 0 0 {name=l39 lab=LATCH_BL}
N 1440 -120 1460 -120 {}
N 1460 -120 1460 140 {}
N 1460 140 1380 140 {}
C {lab_pin.sym} 1460 140 0 1 {name=l40 lab=LATCH_BLB}
N 1100 -120 1100 -30 {}
N 1100 -30 1030 -30 {}
N 1030 -30 1030 20 {}
N 1030 20 1040 20 {}
N 1100 -30 1340 -30 {}
N 1080 -45 1390 -45 {}
N 1390 -45 1390 20 {}
N 1390 20 1380 20 {}
N 1320 -120 1320 -45 {}
N 1400 -60 1540 -60 {}
N 1560 -120 1540 -120 {}
N 1540 -120 1540 20 {}
N 1540 20 1560 20 {}
N 1600 -90 1600 -10 {}
N 1600 -60 1700 -60 {}
