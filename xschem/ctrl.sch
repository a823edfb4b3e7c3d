v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl: phase control} -400 -440 0 0 0.4 0.4 {}
T {PCH_B = ACC or WLEN or WDEN; WLEN = REP and PCH_B and not SAE; WDEN = WR and PCH_B and (ACC or WLEN); DL_IN = ACC and RD} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=ACC}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=RD}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=WR}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -220 0 0 {name=p4 lab=PCH_B}
C {opin.sym} -400 -200 0 0 {name=p5 lab=WLEN}
C {opin.sym} -400 -180 0 0 {name=p6 lab=WDEN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=DL_IN}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=VSS}

T {precharge release: NOR3} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ACC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PN_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {stack 0.8u: a slow rise only turns precharge on} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MPN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=PN_1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=WLEN}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=PN_2}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=PN_2}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=WDEN}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=PN}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MNN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l13 lab=PN}
C {lab_pin.sym} -20 340 0 0 {name=l14 lab=ACC}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l16 lab=VSS}
T {0.5u: the fall releases precharge, one driver gate} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 340 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 310 0 1 {name=l17 lab=PN}
C {lab_pin.sym} 120 340 0 0 {name=l18 lab=WLEN}
C {lab_pin.sym} 160 370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 160 340 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 340 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l21 lab=PN}
C {lab_pin.sym} 260 340 0 0 {name=l22 lab=WDEN}
C {lab_pin.sym} 300 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 300 340 0 1 {name=l24 lab=VSS}

T {PCH_B driver} 600 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=PN}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=PCH_B}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
T {2.5u: 16 precharge gates (26 um) and 80 um} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MND l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=PCH_B}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=PN}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
T {0.8u: precharge on within the low phase} 660 90 0 0 0.2 0.2 {}

T {PCH_B sensed at the pin} 1000 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=PCH_B}
C {lab_pin.sym} 1020 30 0 1 {name=l35 lab=PCHN}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
T {minimum: one gate load} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l37 lab=PCHN}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=PCH_B}
C {lab_pin.sym} 1020 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l40 lab=VSS}

T {WR inverter} 1400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=WR}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=WRB}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=VDD}
T {static: minimum} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l45 lab=WRB}
C {lab_pin.sym} 1380 100 0 0 {name=l46 lab=WR}
C {lab_pin.sym} 1420 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l48 lab=VSS}

T {write hold: NOR2 of ACC and WLEN} 1800 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPH0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=ACC}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=HB_1}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=VDD}
T {small: WDEN edges are not on the read path} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 0 0 {name=MPH1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l53 lab=HB_1}
C {lab_pin.sym} 1780 80 0 0 {name=l54 lab=WLEN}
C {lab_pin.sym} 1820 110 0 1 {name=l55 lab=HB}
C {lab_pin.sym} 1820 80 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNH0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=HB}
C {lab_pin.sym} 1780 260 0 0 {name=l58 lab=ACC}
C {lab_pin.sym} 1820 290 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 260 0 0 {name=MNH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 230 0 1 {name=l61 lab=HB}
C {lab_pin.sym} 1920 260 0 0 {name=l62 lab=WLEN}
C {lab_pin.sym} 1960 290 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1960 260 0 1 {name=l64 lab=VSS}

T {write enable: NOR3 of HB, WRB, PCHN} 2400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=HB}
C {lab_pin.sym} 2420 30 0 1 {name=l67 lab=WE_1}
C {lab_pin.sym} 2420 0 0 1 {name=l68 lab=VDD}
T {stack 0.8u: drives one small inverter} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 80 0 0 {name=MPE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l69 lab=WE_1}
C {lab_pin.sym} 2380 80 0 0 {name=l70 lab=WRB}
C {lab_pin.sym} 2420 110 0 1 {name=l71 lab=WE_2}
C {lab_pin.sym} 2420 80 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=MPE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l73 lab=WE_2}
C {lab_pin.sym} 2380 160 0 0 {name=l74 lab=PCHN}
C {lab_pin.sym} 2420 190 0 1 {name=l75 lab=WD0}
C {lab_pin.sym} 2420 160 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l77 lab=WD0}
C {lab_pin.sym} 2380 340 0 0 {name=l78 lab=HB}
C {lab_pin.sym} 2420 370 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 340 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 340 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 310 0 1 {name=l81 lab=WD0}
C {lab_pin.sym} 2520 340 0 0 {name=l82 lab=WRB}
C {lab_pin.sym} 2560 370 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2560 340 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 340 0 0 {name=MNE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 310 0 1 {name=l85 lab=WD0}
C {lab_pin.sym} 2660 340 0 0 {name=l86 lab=PCHN}
C {lab_pin.sym} 2700 370 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2700 340 0 1 {name=l88 lab=VSS}

T {WDEN buffer} 3000 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPW1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l90 lab=WD0}
C {lab_pin.sym} 3020 30 0 1 {name=l91 lab=WD1}
C {lab_pin.sym} 3020 0 0 1 {name=l92 lab=VDD}
T {taper 1:4 into the driver} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MNW1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l93 lab=WD1}
C {lab_pin.sym} 2980 100 0 0 {name=l94 lab=WD0}
C {lab_pin.sym} 3020 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPW2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l98 lab=WD1}
C {lab_pin.sym} 3420 30 0 1 {name=l99 lab=WDEN}
C {lab_pin.sym} 3420 0 0 1 {name=l100 lab=VDD}
T {3u/1.5u: 32 um of write-driver gate and 80 um} 3460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MNW2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l101 lab=WDEN}
C {lab_pin.sym} 3380 100 0 0 {name=l102 lab=WD1}
C {lab_pin.sym} 3420 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3420 100 0 1 {name=l104 lab=VSS}

T {predecoder replica: address inverter, NAND2, line driver, at 0.2 of their widths and loads} 0 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=ACC}
C {lab_pin.sym} 20 830 0 1 {name=l107 lab=R1}
C {lab_pin.sym} 20 800 0 1 {name=l108 lab=VDD}
T {as the address inverter} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNR1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l109 lab=R1}
C {lab_pin.sym} -20 900 0 0 {name=l110 lab=ACC}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPL1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l114 lab=R1}
C {lab_pin.sym} 320 830 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 320 800 0 1 {name=l116 lab=VDD}
T {dummy: the second NAND2 input} 360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l118 lab=R1}
C {lab_pin.sym} 320 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPR2_0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l122 lab=R1}
C {lab_pin.sym} 720 830 0 1 {name=l123 lab=R2}
C {lab_pin.sym} 720 800 0 1 {name=l124 lab=VDD}
T {as the predecode NAND2} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MPR2_1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 860 830 0 1 {name=l127 lab=R2}
C {lab_pin.sym} 860 800 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MNR2_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l129 lab=R2}
C {lab_pin.sym} 680 900 0 0 {name=l130 lab=R1}
C {lab_pin.sym} 720 930 0 1 {name=l131 lab=R2_1}
C {lab_pin.sym} 720 900 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 980 0 0 {name=MNR2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l133 lab=R2_1}
C {lab_pin.sym} 680 980 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 720 1010 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 720 980 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1080 800 0 0 {name=l138 lab=R2}
C {lab_pin.sym} 1120 830 0 1 {name=l139 lab=R3}
C {lab_pin.sym} 1120 800 0 1 {name=l140 lab=VDD}
T {as the predecode driver} 1160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l141 lab=R3}
C {lab_pin.sym} 1080 900 0 0 {name=l142 lab=R2}
C {lab_pin.sym} 1120 930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1120 900 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPL3 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l146 lab=R3}
C {lab_pin.sym} 1420 830 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1420 800 0 1 {name=l148 lab=VDD}
T {dummy: four NAND3 inputs} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNL3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l150 lab=R3}
C {lab_pin.sym} 1420 930 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 850 0 0 {name=CR3 model=cparasitic C=1.36f spiceprefix=X}
C {lab_pin.sym} 1700 820 0 1 {name=l153 lab=R3}
C {lab_pin.sym} 1700 880 0 1 {name=l154 lab=VSS}
T {0.2 of the 40 um predecode line} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPR4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2080 800 0 0 {name=l156 lab=R3}
C {lab_pin.sym} 2120 830 0 1 {name=l157 lab=REP}
C {lab_pin.sym} 2120 800 0 1 {name=l158 lab=VDD}
T {polarity: minimum} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNR4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l159 lab=REP}
C {lab_pin.sym} 2080 900 0 0 {name=l160 lab=R3}
C {lab_pin.sym} 2120 930 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l162 lab=VSS}

T {word-line enable: NAND3 of REP, PCH_B, SAEB, then driver} 0 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l164 lab=SAE}
C {lab_pin.sym} 20 1330 0 1 {name=l165 lab=SAEB}
C {lab_pin.sym} 20 1300 0 1 {name=l166 lab=VDD}
T {SAE inverter: minimum} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=SAEB}
C {lab_pin.sym} -20 1400 0 0 {name=l168 lab=SAE}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPG0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 380 1300 0 0 {name=l172 lab=REP}
C {lab_pin.sym} 420 1330 0 1 {name=l173 lab=WENB}
C {lab_pin.sym} 420 1300 0 1 {name=l174 lab=VDD}
T {PMOS 0.4u: the fall edge has slack} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1300 0 0 {name=MPG1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1270 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 520 1300 0 0 {name=l176 lab=PCH_B}
C {lab_pin.sym} 560 1330 0 1 {name=l177 lab=WENB}
C {lab_pin.sym} 560 1300 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1300 0 0 {name=MPG2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 660 1300 0 0 {name=l180 lab=SAEB}
C {lab_pin.sym} 700 1330 0 1 {name=l181 lab=WENB}
C {lab_pin.sym} 700 1300 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNG0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l183 lab=WENB}
C {lab_pin.sym} 380 1400 0 0 {name=l184 lab=REP}
C {lab_pin.sym} 420 1430 0 1 {name=l185 lab=WG_1}
C {lab_pin.sym} 420 1400 0 1 {name=l186 lab=VSS}
T {stack 0.8u: WLEN rise is on the read path} 460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1480 0 0 {name=MNG1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1450 0 1 {name=l187 lab=WG_1}
C {lab_pin.sym} 380 1480 0 0 {name=l188 lab=PCH_B}
C {lab_pin.sym} 420 1510 0 1 {name=l189 lab=WG_2}
C {lab_pin.sym} 420 1480 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MNG2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l191 lab=WG_2}
C {lab_pin.sym} 380 1560 0 0 {name=l192 lab=SAEB}
C {lab_pin.sym} 420 1590 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPWL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l196 lab=WENB}
C {lab_pin.sym} 1020 1330 0 1 {name=l197 lab=WLEN}
C {lab_pin.sym} 1020 1300 0 1 {name=l198 lab=VDD}
T {3u: 16 NAND3 gates and 40 um} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNWL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l199 lab=WLEN}
C {lab_pin.sym} 980 1400 0 0 {name=l200 lab=WENB}
C {lab_pin.sym} 1020 1430 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l202 lab=VSS}
T {0.8u: WLEN fall ends the word line} 1060 1390 0 0 0.2 0.2 {}

T {delay-line start: NAND2 of ACC and RD, then inverter} 1600 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l204 lab=ACC}
C {lab_pin.sym} 1620 1330 0 1 {name=l205 lab=DLB}
C {lab_pin.sym} 1620 1300 0 1 {name=l206 lab=VDD}
T {0.6u: one inverter load} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1300 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1270 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1720 1300 0 0 {name=l208 lab=RD}
C {lab_pin.sym} 1760 1330 0 1 {name=l209 lab=DLB}
C {lab_pin.sym} 1760 1300 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MND0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l211 lab=DLB}
C {lab_pin.sym} 1580 1400 0 0 {name=l212 lab=ACC}
C {lab_pin.sym} 1620 1430 0 1 {name=l213 lab=DN_1}
C {lab_pin.sym} 1620 1400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1480 0 0 {name=MND1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1450 0 1 {name=l215 lab=DN_1}
C {lab_pin.sym} 1580 1480 0 0 {name=l216 lab=RD}
C {lab_pin.sym} 1620 1510 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1620 1480 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1980 1300 0 0 {name=l220 lab=DLB}
C {lab_pin.sym} 2020 1330 0 1 {name=l221 lab=DL_IN}
C {lab_pin.sym} 2020 1300 0 1 {name=l222 lab=VDD}
T {2:1 P:N: tap 7, the first chain stage and one select gate} 2060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNDI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l223 lab=DL_IN}
C {lab_pin.sym} 1980 1400 0 0 {name=l224 lab=DLB}
C {lab_pin.sym} 2020 1430 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 2020 1400 0 1 {name=l226 lab=VSS}
