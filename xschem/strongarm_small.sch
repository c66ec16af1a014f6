v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {8/0.5, behind the preamp gain of 4, small kick into its 30 kohm loads} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {tail switch, fast start} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {regeneration, 8/0.26 for offset, little cost in speed} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M6 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2380 0 0 1 {name=l26 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matched to M5} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2780 0 0 1 {name=l30 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {regeneration} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=AVDD}
T {matched to M7} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 300 0 1 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 270 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=AVDD}
T {precharge} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l41 sig_type=std_logic lab=OP}
C {lab_pin.sym} 780 300 0 1 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 270 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {precharge} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l45 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 300 0 1 {name=l46 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 270 0 0 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {precharge} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1580 300 0 1 {name=l50 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1620 270 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 300 0 0 {name=l52 sig_type=std_logic lab=AVDD}
T {precharge} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=ML1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 300 0 1 {name=l54 sig_type=std_logic lab=ONINV}
C {lab_pin.sym} 2020 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NOR latch, set by one NMOS} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=ML2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2380 300 0 1 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=ML3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2780 300 0 1 {name=l62 sig_type=std_logic lab=ONINV}
C {lab_pin.sym} 2820 270 0 0 {name=l63 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2820 300 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {series pull-up, off the set path} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=ML4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=ML5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 600 0 1 {name=l70 sig_type=std_logic lab=OPINV}
C {lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=ML6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 600 0 1 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=ML7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 600 0 1 {name=l78 sig_type=std_logic lab=OPINV}
C {lab_pin.sym} 1220 570 0 0 {name=l79 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=ML8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l81 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1580 600 0 1 {name=l82 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 570 0 0 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 600 0 0 {name=l84 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1980 600 0 1 {name=l86 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2020 570 0 0 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2020 600 0 0 {name=l88 sig_type=std_logic lab=AVDD}
T {drives the next stage fast at ss_cold} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 600 0 1 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2780 600 0 1 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2820 570 0 0 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2820 600 0 0 {name=l96 sig_type=std_logic lab=AVDD}
T {drives the next stage fast at ss_cold} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 900 0 1 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l101 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 930 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l103 sig_type=std_logic lab=DP}
C {lab_pin.sym} 800 930 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {wire} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l105 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1200 930 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l107 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1600 930 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2000 930 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {output wire} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 900 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l111 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2400 930 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {output wire} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l200 sig_type=std_logic lab=ONINV}
C {lab_pin.sym} -20 1200 0 1 {name=l201 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 1230 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {equal load on ON and OP in every latch state, sets the latch} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l204 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 1200 0 1 {name=l205 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 1230 0 0 {name=l206 sig_type=std_logic lab=ONINV}
C {lab_pin.sym} 420 1200 0 0 {name=l207 sig_type=std_logic lab=AVDD}
T {inverter} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l216 sig_type=std_logic lab=OPINV}
C {lab_pin.sym} -20 1500 0 1 {name=l217 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 1530 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {matched to the ON inverter} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l220 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 1500 0 1 {name=l221 sig_type=std_logic lab=OP}
C {lab_pin.sym} 420 1530 0 0 {name=l222 sig_type=std_logic lab=OPINV}
C {lab_pin.sym} 420 1500 0 0 {name=l223 sig_type=std_logic lab=AVDD}
T {inverter} 440 1540 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 20 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p5 lab=CK}
C {opin.sym} -400 100 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 140 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
