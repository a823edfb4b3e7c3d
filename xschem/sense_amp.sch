v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -400 -700 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=SAE}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=BL}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BLB}
C {opin.sym} -400 -510 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
T {tail and input pair} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN_TAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p7 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=p8 lab=SAE}
C {lab_pin.sym} 220 330 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=p10 lab=VSS}
T {tail: short L; SAE load 6.5 fF in all} 310 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_BL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=MID_BL}
C {lab_pin.sym} -20 100 0 0 {name=p12 lab=BL}
C {lab_pin.sym} 20 130 0 1 {name=p13 lab=TAIL}
C {lab_pin.sym} 20 100 0 1 {name=p14 lab=VSS}
T {pair: 1 um2, about 6.5 mV of offset sigma} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN_BLB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p15 lab=MID_BLB}
C {lab_pin.sym} 380 100 0 0 {name=p16 lab=BLB}
C {lab_pin.sym} 420 130 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 420 100 0 1 {name=p18 lab=VSS}
T {pair: equal to MN_BL} 510 90 0 0 0.2 0.2 {}
T {cross-coupled latch} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN_LATCH_BL l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p19 lab=LATCH_BL}
C {lab_pin.sym} -20 -100 0 0 {name=p20 lab=LATCH_BLB}
C {lab_pin.sym} 20 -70 0 1 {name=p21 lab=MID_BL}
C {lab_pin.sym} 20 -100 0 1 {name=p22 lab=VSS}
T {latch n: 1.6 um2, pair in triode passes its offset 1:1} 110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN_LATCH_BLB l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p23 lab=LATCH_BLB}
C {lab_pin.sym} 380 -100 0 0 {name=p24 lab=LATCH_BL}
C {lab_pin.sym} 420 -70 0 1 {name=p25 lab=MID_BLB}
C {lab_pin.sym} 420 -100 0 1 {name=p26 lab=VSS}
T {latch n: equal to MN_LATCH_BL} 510 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP_LATCH_BL l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=p28 lab=LATCH_BLB}
C {lab_pin.sym} 20 -270 0 1 {name=p29 lab=LATCH_BL}
C {lab_pin.sym} 20 -300 0 1 {name=p30 lab=VDD}
T {latch p: 0.5 um2, restores the high side} 110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP_LATCH_BLB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=p32 lab=LATCH_BL}
C {lab_pin.sym} 420 -270 0 1 {name=p33 lab=LATCH_BLB}
C {lab_pin.sym} 420 -300 0 1 {name=p34 lab=VDD}
T {latch p: equal to MP_LATCH_BL} 510 -310 0 0 0.2 0.2 {}
T {reset while SAE low} 800 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP_RESET_LATCH_BL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=p36 lab=SAE}
C {lab_pin.sym} 820 -270 0 1 {name=p37 lab=LATCH_BL}
C {lab_pin.sym} 820 -300 0 1 {name=p38 lab=VDD}
T {reset: minimum, 5 ns low phase} 910 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP_RESET_LATCH_BLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=p39 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=p40 lab=SAE}
C {lab_pin.sym} 820 -70 0 1 {name=p41 lab=LATCH_BLB}
C {lab_pin.sym} 820 -100 0 1 {name=p42 lab=VDD}
T {reset: equal pair} 910 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP_RESET_MID_BL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p43 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=p44 lab=SAE}
C {lab_pin.sym} 820 130 0 1 {name=p45 lab=MID_BL}
C {lab_pin.sym} 820 100 0 1 {name=p46 lab=VDD}
T {reset: clears the integration node} 910 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP_RESET_MID_BLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=p48 lab=SAE}
C {lab_pin.sym} 820 330 0 1 {name=p49 lab=MID_BLB}
C {lab_pin.sym} 820 300 0 1 {name=p50 lab=VDD}
T {reset: equal pair} 910 290 0 0 0.2 0.2 {}
T {SR latch of two NAND2, holds Q} 1400 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP_SET_INPUT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=p51 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=p52 lab=LATCH_BL}
C {lab_pin.sym} 1420 -370 0 1 {name=p53 lab=HOLD}
C {lab_pin.sym} 1420 -400 0 1 {name=p54 lab=VDD}
T {set: trips near 0.45 V, below the losing dip} 1510 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP_SET_FEEDBACK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=p56 lab=HOLD_B}
C {lab_pin.sym} 1420 -170 0 1 {name=p57 lab=HOLD}
C {lab_pin.sym} 1420 -200 0 1 {name=p58 lab=VDD}
T {set: keeps HOLD high} 1510 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN_SET_FEEDBACK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p59 lab=HOLD}
C {lab_pin.sym} 1380 0 0 0 {name=p60 lab=HOLD_B}
C {lab_pin.sym} 1420 30 0 1 {name=p61 lab=STACK_SET}
C {lab_pin.sym} 1420 0 0 1 {name=p62 lab=VSS}
T {set: late input at the output} 1510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN_SET_INPUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p63 lab=STACK_SET}
C {lab_pin.sym} 1380 200 0 0 {name=p64 lab=LATCH_BL}
C {lab_pin.sym} 1420 230 0 1 {name=p65 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=p66 lab=VSS}
T {set: stack of two, 2x width} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MP_RESET_INPUT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=p67 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=p68 lab=LATCH_BLB}
C {lab_pin.sym} 2020 -370 0 1 {name=p69 lab=HOLD_B}
C {lab_pin.sym} 2020 -400 0 1 {name=p70 lab=VDD}
T {reset side: equal to set side} 2110 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP_RESET_FEEDBACK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=p71 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=p72 lab=HOLD}
C {lab_pin.sym} 2020 -170 0 1 {name=p73 lab=HOLD_B}
C {lab_pin.sym} 2020 -200 0 1 {name=p74 lab=VDD}
T {reset side: keeps HOLD_B high} 2110 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN_RESET_FEEDBACK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p75 lab=HOLD_B}
C {lab_pin.sym} 1980 0 0 0 {name=p76 lab=HOLD}
C {lab_pin.sym} 2020 30 0 1 {name=p77 lab=STACK_RESET}
C {lab_pin.sym} 2020 0 0 1 {name=p78 lab=VSS}
T {reset side: late input at the output} 2110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN_RESET_INPUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=p79 lab=STACK_RESET}
C {lab_pin.sym} 1980 200 0 0 {name=p80 lab=LATCH_BLB}
C {lab_pin.sym} 2020 230 0 1 {name=p81 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=p82 lab=VSS}
T {reset side: stack of two, 2x width} 2110 190 0 0 0.2 0.2 {}
T {output buffer, Q = not HOLD_B} 2600 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MP_OUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=p83 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=p84 lab=HOLD_B}
C {lab_pin.sym} 2620 -170 0 1 {name=p85 lab=Q}
C {lab_pin.sym} 2620 -200 0 1 {name=p86 lab=VDD}
T {out p: 20 fF wire and inv_1 in 0.12 ns at ss} 2710 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MN_OUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=p87 lab=Q}
C {lab_pin.sym} 2580 0 0 0 {name=p88 lab=HOLD_B}
C {lab_pin.sym} 2620 30 0 1 {name=p89 lab=VSS}
C {lab_pin.sym} 2620 0 0 1 {name=p90 lab=VSS}
T {out n: half of MP_OUT} 2710 -10 0 0 0.2 0.2 {}
