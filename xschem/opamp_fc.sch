v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
T {small pair for a feedback factor of 0.4} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MI2 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=X2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT l=0.5u w=900u ng=113 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=AVDD}
T {360 uA} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MD l=0.5u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=IB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=AVDD}
T {10 uA from bias_beta} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MDS l=0.7u w=286u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSP}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=AVDD}
T {40 uA, so the top gates settle in 0.2 us} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MDSN l=0.5u w=9.33u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VSP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MS1 l=0.7u w=700u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=VSP}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=Y1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=AVDD}
T {140 uA at low density for headroom} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MS2 l=0.7u w=700u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=VSP}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=Y2}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MPC1 l=0.13u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l33 lab=Y1}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=GP1}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 620 220 0 1 {name=l36 lab=AVDD}
T {short and narrow for the output load} 630 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPC2 l=0.13u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l37 lab=Y2}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=GP2}
C {lab_pin.sym} 920 250 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 920 220 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNC1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1180 220 0 0 {name=l42 lab=GN1}
C {lab_pin.sym} 1220 250 0 1 {name=l43 lab=X1}
C {lab_pin.sym} 1220 220 0 1 {name=l44 lab=VSS}
T {short and narrow for the output load} 1230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MNC2 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=GN2}
C {lab_pin.sym} 1520 250 0 1 {name=l47 lab=X2}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN1 l=1u w=185u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=X1}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=VBF}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {half the sink, fixed} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MN2 l=1u w=185u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l53 lab=X2}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=VBF}
C {lab_pin.sym} 320 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 440 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MNA1 l=0.3u w=38.4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l57 lab=X1}
C {lab_pin.sym} 580 440 0 0 {name=l58 lab=CMFB}
C {lab_pin.sym} 620 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l60 lab=VSS}
T {half from the CMFB, short for a small gate} 630 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MNA2 l=0.3u w=38.4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l61 lab=X2}
C {lab_pin.sym} 880 440 0 0 {name=l62 lab=CMFB}
C {lab_pin.sym} 920 470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 440 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MBF l=0.5u w=50u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 1180 440 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1220 470 0 1 {name=l67 lab=VBF}
C {lab_pin.sym} 1220 440 0 1 {name=l68 lab=AVDD}
T {20 uA for a fast gate} 1230 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNFD l=1u w=19.34u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l69 lab=VBF}
C {lab_pin.sym} 1480 440 0 0 {name=l70 lab=VBF}
C {lab_pin.sym} 1520 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 440 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MB3 l=0.5u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=VBN}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=AVDD}
T {10 uA} 30 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MB4 l=0.5u w=2.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 280 660 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 320 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 660 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MB2 l=0.5u w=2.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=VCP}
C {lab_pin.sym} 580 660 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 620 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MB1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 880 660 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 920 690 0 1 {name=l87 lab=VCP}
C {lab_pin.sym} 920 660 0 1 {name=l88 lab=AVDD}
T {weak diode for the booster cascodes} 930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MB5 l=0.5u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l89 lab=AVDD}
C {lab_pin.sym} 1180 660 0 0 {name=l90 lab=IB}
C {lab_pin.sym} 1220 690 0 1 {name=l91 lab=VCN}
C {lab_pin.sym} 1220 660 0 1 {name=l92 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MB6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l93 lab=VCN}
C {lab_pin.sym} 1480 660 0 0 {name=l94 lab=VCN}
C {lab_pin.sym} 1520 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 660 0 1 {name=l96 lab=VSS}
T {weak diode for the booster cascodes} 1530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MRX l=0.5u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=AVDD}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=VRXG}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MRXT l=0.5u w=11.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l101 lab=VRXG}
C {lab_pin.sym} 280 880 0 0 {name=l102 lab=VRXG}
C {lab_pin.sym} 320 910 0 1 {name=l103 lab=VRX}
C {lab_pin.sym} 320 880 0 1 {name=l104 lab=VSS}
T {self-cascode puts X near Vdsat + 60 mV} 330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MRXB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l105 lab=VRX}
C {lab_pin.sym} 580 880 0 0 {name=l106 lab=VRXG}
C {lab_pin.sym} 620 910 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MRY l=0.5u w=2.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l109 lab=VRYG}
C {lab_pin.sym} 880 880 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 920 910 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 880 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MRYT l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l113 lab=VRY}
C {lab_pin.sym} 1180 880 0 0 {name=l114 lab=VRYG}
C {lab_pin.sym} 1220 910 0 1 {name=l115 lab=VRYG}
C {lab_pin.sym} 1220 880 0 1 {name=l116 lab=AVDD}
T {self-cascode puts Y near Vdsat + 50 mV} 1230 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=MRYB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l117 lab=AVDD}
C {lab_pin.sym} 1480 880 0 0 {name=l118 lab=VRYG}
C {lab_pin.sym} 1520 910 0 1 {name=l119 lab=VRY}
C {lab_pin.sym} 1520 880 0 1 {name=l120 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBNT1 l=0.5u w=125u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=AVDD}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=BNT1}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=AVDD}
T {50 uA for 1.5 times the loop crossover} 30 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MBNI1A l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l125 lab=BNT1}
C {lab_pin.sym} 280 1100 0 0 {name=l126 lab=X1}
C {lab_pin.sym} 320 1130 0 1 {name=l127 lab=BNF1A}
C {lab_pin.sym} 320 1100 0 1 {name=l128 lab=BNT1}
T {senses X} 330 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MBNI1B l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l129 lab=BNT1}
C {lab_pin.sym} 580 1100 0 0 {name=l130 lab=VRX}
C {lab_pin.sym} 620 1130 0 1 {name=l131 lab=BNF1B}
C {lab_pin.sym} 620 1100 0 1 {name=l132 lab=BNT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MBNF1A l=0.5u w=11.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l133 lab=BNF1A}
C {lab_pin.sym} 880 1100 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 920 1130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MBNF1B l=0.5u w=11.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l137 lab=BNF1B}
C {lab_pin.sym} 1180 1100 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 1220 1130 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MBNK1A l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l141 lab=GN1}
C {lab_pin.sym} 1480 1100 0 0 {name=l142 lab=VCN}
C {lab_pin.sym} 1520 1130 0 1 {name=l143 lab=BNF1A}
C {lab_pin.sym} 1520 1100 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MBNK1B l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=BND1}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=VCN}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=BNF1B}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MBNL1A l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 280 1320 0 0 {name=l150 lab=BND1}
C {lab_pin.sym} 320 1350 0 1 {name=l151 lab=GN1}
C {lab_pin.sym} 320 1320 0 1 {name=l152 lab=AVDD}
T {long for gain} 330 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MBNL1B l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l153 lab=AVDD}
C {lab_pin.sym} 580 1320 0 0 {name=l154 lab=BND1}
C {lab_pin.sym} 620 1350 0 1 {name=l155 lab=BND1}
C {lab_pin.sym} 620 1320 0 1 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=MBNT2 l=0.5u w=125u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l157 lab=AVDD}
C {lab_pin.sym} 880 1320 0 0 {name=l158 lab=IB}
C {lab_pin.sym} 920 1350 0 1 {name=l159 lab=BNT2}
C {lab_pin.sym} 920 1320 0 1 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MBNI2A l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l161 lab=BNT2}
C {lab_pin.sym} 1180 1320 0 0 {name=l162 lab=X2}
C {lab_pin.sym} 1220 1350 0 1 {name=l163 lab=BNF2A}
C {lab_pin.sym} 1220 1320 0 1 {name=l164 lab=BNT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1320 0 0 {name=MBNI2B l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l165 lab=BNT2}
C {lab_pin.sym} 1480 1320 0 0 {name=l166 lab=VRX}
C {lab_pin.sym} 1520 1350 0 1 {name=l167 lab=BNF2B}
C {lab_pin.sym} 1520 1320 0 1 {name=l168 lab=BNT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MBNF2A l=0.5u w=11.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=BNF2A}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MBNF2B l=0.5u w=11.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l173 lab=BNF2B}
C {lab_pin.sym} 280 1540 0 0 {name=l174 lab=VBN}
C {lab_pin.sym} 320 1570 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 320 1540 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MBNK2A l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l177 lab=GN2}
C {lab_pin.sym} 580 1540 0 0 {name=l178 lab=VCN}
C {lab_pin.sym} 620 1570 0 1 {name=l179 lab=BNF2A}
C {lab_pin.sym} 620 1540 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MBNK2B l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l181 lab=BND2}
C {lab_pin.sym} 880 1540 0 0 {name=l182 lab=VCN}
C {lab_pin.sym} 920 1570 0 1 {name=l183 lab=BNF2B}
C {lab_pin.sym} 920 1540 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=MBNL2A l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l185 lab=AVDD}
C {lab_pin.sym} 1180 1540 0 0 {name=l186 lab=BND2}
C {lab_pin.sym} 1220 1570 0 1 {name=l187 lab=GN2}
C {lab_pin.sym} 1220 1540 0 1 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1540 0 0 {name=MBNL2B l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 1 {name=l189 lab=AVDD}
C {lab_pin.sym} 1480 1540 0 0 {name=l190 lab=BND2}
C {lab_pin.sym} 1520 1570 0 1 {name=l191 lab=BND2}
C {lab_pin.sym} 1520 1540 0 1 {name=l192 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MBPT1 l=0.5u w=9.33u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l193 lab=BPT1}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 20 1790 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=VSS}
T {40 uA} 30 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=MBPI1A l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l197 lab=BPF1A}
C {lab_pin.sym} 280 1760 0 0 {name=l198 lab=Y1}
C {lab_pin.sym} 320 1790 0 1 {name=l199 lab=BPT1}
C {lab_pin.sym} 320 1760 0 1 {name=l200 lab=VSS}
T {senses Y} 330 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MBPI1B l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l201 lab=BPF1B}
C {lab_pin.sym} 580 1760 0 0 {name=l202 lab=VRY}
C {lab_pin.sym} 620 1790 0 1 {name=l203 lab=BPT1}
C {lab_pin.sym} 620 1760 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1760 0 0 {name=MBPF1A l=0.5u w=100u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l205 lab=AVDD}
C {lab_pin.sym} 880 1760 0 0 {name=l206 lab=IB}
C {lab_pin.sym} 920 1790 0 1 {name=l207 lab=BPF1A}
C {lab_pin.sym} 920 1760 0 1 {name=l208 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1760 0 0 {name=MBPF1B l=0.5u w=100u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l209 lab=AVDD}
C {lab_pin.sym} 1180 1760 0 0 {name=l210 lab=IB}
C {lab_pin.sym} 1220 1790 0 1 {name=l211 lab=BPF1B}
C {lab_pin.sym} 1220 1760 0 1 {name=l212 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=MBPK1A l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l213 lab=BPF1A}
C {lab_pin.sym} 1480 1760 0 0 {name=l214 lab=VCP}
C {lab_pin.sym} 1520 1790 0 1 {name=l215 lab=GP1}
C {lab_pin.sym} 1520 1760 0 1 {name=l216 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MBPK1B l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=BPF1B}
C {lab_pin.sym} -20 1980 0 0 {name=l218 lab=VCP}
C {lab_pin.sym} 20 2010 0 1 {name=l219 lab=BPD1}
C {lab_pin.sym} 20 1980 0 1 {name=l220 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=MBPL1A l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l221 lab=GP1}
C {lab_pin.sym} 280 1980 0 0 {name=l222 lab=BPD1}
C {lab_pin.sym} 320 2010 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 320 1980 0 1 {name=l224 lab=VSS}
T {long for gain} 330 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MBPL1B l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 1 {name=l225 lab=BPD1}
C {lab_pin.sym} 580 1980 0 0 {name=l226 lab=BPD1}
C {lab_pin.sym} 620 2010 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 620 1980 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=MBPT2 l=0.5u w=9.33u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l229 lab=BPT2}
C {lab_pin.sym} 880 1980 0 0 {name=l230 lab=VBN}
C {lab_pin.sym} 920 2010 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 920 1980 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1980 0 0 {name=MBPI2A l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 1 {name=l233 lab=BPF2A}
C {lab_pin.sym} 1180 1980 0 0 {name=l234 lab=Y2}
C {lab_pin.sym} 1220 2010 0 1 {name=l235 lab=BPT2}
C {lab_pin.sym} 1220 1980 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1980 0 0 {name=MBPI2B l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 1 {name=l237 lab=BPF2B}
C {lab_pin.sym} 1480 1980 0 0 {name=l238 lab=VRY}
C {lab_pin.sym} 1520 2010 0 1 {name=l239 lab=BPT2}
C {lab_pin.sym} 1520 1980 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MBPF2A l=0.5u w=100u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=AVDD}
C {lab_pin.sym} -20 2200 0 0 {name=l242 lab=IB}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=BPF2A}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MBPF2B l=0.5u w=100u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l245 lab=AVDD}
C {lab_pin.sym} 280 2200 0 0 {name=l246 lab=IB}
C {lab_pin.sym} 320 2230 0 1 {name=l247 lab=BPF2B}
C {lab_pin.sym} 320 2200 0 1 {name=l248 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MBPK2A l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l249 lab=BPF2A}
C {lab_pin.sym} 580 2200 0 0 {name=l250 lab=VCP}
C {lab_pin.sym} 620 2230 0 1 {name=l251 lab=GP2}
C {lab_pin.sym} 620 2200 0 1 {name=l252 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MBPK2B l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l253 lab=BPF2B}
C {lab_pin.sym} 880 2200 0 0 {name=l254 lab=VCP}
C {lab_pin.sym} 920 2230 0 1 {name=l255 lab=BPD2}
C {lab_pin.sym} 920 2200 0 1 {name=l256 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MBPL2A l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l257 lab=GP2}
C {lab_pin.sym} 1180 2200 0 0 {name=l258 lab=BPD2}
C {lab_pin.sym} 1220 2230 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MBPL2B l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l261 lab=BPD2}
C {lab_pin.sym} 1480 2200 0 0 {name=l262 lab=BPD2}
C {lab_pin.sym} 1520 2230 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l265 lab=AVDD}
C {lab_pin.sym} -20 2420 0 0 {name=l266 lab=EN}
C {lab_pin.sym} 20 2450 0 1 {name=l267 lab=IB}
C {lab_pin.sym} 20 2420 0 1 {name=l268 lab=AVDD}
T {bias gates to the rails when off} 30 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2420 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l269 lab=AVDD}
C {lab_pin.sym} 280 2420 0 0 {name=l270 lab=EN}
C {lab_pin.sym} 320 2450 0 1 {name=l271 lab=VCP}
C {lab_pin.sym} 320 2420 0 1 {name=l272 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2420 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2390 0 1 {name=l273 lab=VBN}
C {lab_pin.sym} 580 2420 0 0 {name=l274 lab=ENB}
C {lab_pin.sym} 620 2450 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 620 2420 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2420 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2390 0 1 {name=l277 lab=VCN}
C {lab_pin.sym} 880 2420 0 0 {name=l278 lab=ENB}
C {lab_pin.sym} 920 2450 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 920 2420 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2420 0 0 {name=MOFF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 1 {name=l281 lab=CMFB}
C {lab_pin.sym} 1180 2420 0 0 {name=l282 lab=ENB}
C {lab_pin.sym} 1220 2450 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1220 2420 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2420 0 0 {name=MOFF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2390 0 1 {name=l285 lab=GN1}
C {lab_pin.sym} 1480 2420 0 0 {name=l286 lab=ENB}
C {lab_pin.sym} 1520 2450 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1520 2420 0 1 {name=l288 lab=VSS}
T {cascodes off} 1530 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MOFF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l289 lab=GN2}
C {lab_pin.sym} -20 2640 0 0 {name=l290 lab=ENB}
C {lab_pin.sym} 20 2670 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 20 2640 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2640 0 0 {name=MOFF8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l293 lab=AVDD}
C {lab_pin.sym} 280 2640 0 0 {name=l294 lab=EN}
C {lab_pin.sym} 320 2670 0 1 {name=l295 lab=GP1}
C {lab_pin.sym} 320 2640 0 1 {name=l296 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=MOFF9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 1 {name=l297 lab=AVDD}
C {lab_pin.sym} 580 2640 0 0 {name=l298 lab=EN}
C {lab_pin.sym} 620 2670 0 1 {name=l299 lab=GP2}
C {lab_pin.sym} 620 2640 0 1 {name=l300 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2640 0 0 {name=MOFF10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2610 0 1 {name=l301 lab=AVDD}
C {lab_pin.sym} 880 2640 0 0 {name=l302 lab=EN}
C {lab_pin.sym} 920 2670 0 1 {name=l303 lab=VSP}
C {lab_pin.sym} 920 2640 0 1 {name=l304 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=MOFF11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 1 {name=l305 lab=VRXG}
C {lab_pin.sym} 1180 2640 0 0 {name=l306 lab=ENB}
C {lab_pin.sym} 1220 2670 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1220 2640 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2640 0 0 {name=MOFF12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2610 0 1 {name=l309 lab=AVDD}
C {lab_pin.sym} 1480 2640 0 0 {name=l310 lab=EN}
C {lab_pin.sym} 1520 2670 0 1 {name=l311 lab=VRYG}
C {lab_pin.sym} 1520 2640 0 1 {name=l312 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MOFF13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l313 lab=VBF}
C {lab_pin.sym} -20 2860 0 0 {name=l314 lab=ENB}
C {lab_pin.sym} 20 2890 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2860 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l317 lab=AVDD}
C {lab_pin.sym} 280 2860 0 0 {name=l318 lab=EN}
C {lab_pin.sym} 320 2890 0 1 {name=l319 lab=ENB}
C {lab_pin.sym} 320 2860 0 1 {name=l320 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l321 lab=ENB}
C {lab_pin.sym} 580 2860 0 0 {name=l322 lab=EN}
C {lab_pin.sym} 620 2890 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 620 2860 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3080 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3050 0 0 {name=l325 lab=OUTP}
C {lab_pin.sym} 0 3110 0 0 {name=l326 lab=VSS}
T {output wiring} 30 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3080 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 3050 0 0 {name=l327 lab=OUTN}
C {lab_pin.sym} 300 3110 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 3080 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 3050 0 0 {name=l329 lab=X1}
C {lab_pin.sym} 600 3110 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 3080 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 3050 0 0 {name=l331 lab=X2}
C {lab_pin.sym} 900 3110 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3080 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3050 0 0 {name=l333 lab=INP}
C {lab_pin.sym} 1200 3110 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 3080 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3050 0 0 {name=l335 lab=INN}
C {lab_pin.sym} 1500 3110 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l337 lab=Y1}
C {lab_pin.sym} 0 3330 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 3300 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3270 0 0 {name=l339 lab=Y2}
C {lab_pin.sym} 300 3330 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 3300 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 3270 0 0 {name=l341 lab=GN1}
C {lab_pin.sym} 600 3330 0 0 {name=l342 lab=VSS}
T {booster outputs} 630 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3300 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3270 0 0 {name=l343 lab=GN2}
C {lab_pin.sym} 900 3330 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3300 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l345 lab=GP1}
C {lab_pin.sym} 1200 3330 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 3300 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3270 0 0 {name=l347 lab=GP2}
C {lab_pin.sym} 1500 3330 0 0 {name=l348 lab=VSS}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=CMFB}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=IB}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=EN}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=VSS}
