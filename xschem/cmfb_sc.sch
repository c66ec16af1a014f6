v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMFB}
T {54 fF sense, small for the output load} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=SPA}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=SBA}
T {54 fF, equal to CC for a fast refresh} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CS2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=SNA}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=SBA2}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=SPB}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=SBB}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CS4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=SNB}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=SBB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MR l=0.5u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=IBREF}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VBREF}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=AVDD}
T {copy of the op-amp bias} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MRD l=0.3u w=2.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l17 lab=VBREF}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=VBREF}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l20 lab=VSS}
T {replica of the op-amp sinks} 330 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MROFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l21 lab=VBREF}
C {lab_pin.sym} 580 220 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 620 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 880 220 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 920 250 0 1 {name=l27 lab=ENB}
C {lab_pin.sym} 920 220 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 1180 220 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1220 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MIPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1480 220 0 0 {name=l34 lab=PH}
C {lab_pin.sym} 1520 250 0 1 {name=l35 lab=PHB}
C {lab_pin.sym} 1520 220 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MINH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l37 lab=PHB}
C {lab_pin.sym} -20 440 0 0 {name=l38 lab=PH}
C {lab_pin.sym} 20 470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MIPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 280 440 0 0 {name=l42 lab=PL}
C {lab_pin.sym} 320 470 0 1 {name=l43 lab=PLB}
C {lab_pin.sym} 320 440 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MINL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l45 lab=PLB}
C {lab_pin.sym} 580 440 0 0 {name=l46 lab=PL}
C {lab_pin.sym} 620 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l48 lab=VSS}
C {tgate.sym} 900 440 0 0 {name=XT1}
C {lab_pin.sym} 980 440 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 980 460 0 1 {name=l50 lab=SPA}
C {lab_pin.sym} 820 440 0 0 {name=l51 lab=PH}
C {lab_pin.sym} 820 460 0 0 {name=l52 lab=PHB}
C {lab_pin.sym} 980 480 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 980 500 0 1 {name=l54 lab=VSS}
C {tgate.sym} 1200 440 0 0 {name=XT2}
C {lab_pin.sym} 1280 440 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 1280 460 0 1 {name=l56 lab=SNA}
C {lab_pin.sym} 1120 440 0 0 {name=l57 lab=PH}
C {lab_pin.sym} 1120 460 0 0 {name=l58 lab=PHB}
C {lab_pin.sym} 1280 480 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 1280 500 0 1 {name=l60 lab=VSS}
C {tgate.sym} 1500 440 0 0 {name=XT3}
C {lab_pin.sym} 1580 440 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 1580 460 0 1 {name=l62 lab=SPA}
C {lab_pin.sym} 1420 440 0 0 {name=l63 lab=PL}
C {lab_pin.sym} 1420 460 0 0 {name=l64 lab=PLB}
C {lab_pin.sym} 1580 480 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 1580 500 0 1 {name=l66 lab=VSS}
C {tgate.sym} 0 660 0 0 {name=XT4}
C {lab_pin.sym} 80 660 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 80 680 0 1 {name=l68 lab=SNA}
C {lab_pin.sym} -80 660 0 0 {name=l69 lab=PL}
C {lab_pin.sym} -80 680 0 0 {name=l70 lab=PLB}
C {lab_pin.sym} 80 700 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 80 720 0 1 {name=l72 lab=VSS}
C {tgate.sym} 300 660 0 0 {name=XT5}
C {lab_pin.sym} 380 660 0 1 {name=l73 lab=VCM}
C {lab_pin.sym} 380 680 0 1 {name=l74 lab=SPB}
C {lab_pin.sym} 220 660 0 0 {name=l75 lab=PL}
C {lab_pin.sym} 220 680 0 0 {name=l76 lab=PLB}
C {lab_pin.sym} 380 700 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 380 720 0 1 {name=l78 lab=VSS}
C {tgate.sym} 600 660 0 0 {name=XT6}
C {lab_pin.sym} 680 660 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 680 680 0 1 {name=l80 lab=SNB}
C {lab_pin.sym} 520 660 0 0 {name=l81 lab=PL}
C {lab_pin.sym} 520 680 0 0 {name=l82 lab=PLB}
C {lab_pin.sym} 680 700 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 680 720 0 1 {name=l84 lab=VSS}
C {tgate.sym} 900 660 0 0 {name=XT7}
C {lab_pin.sym} 980 660 0 1 {name=l85 lab=OUTP}
C {lab_pin.sym} 980 680 0 1 {name=l86 lab=SPB}
C {lab_pin.sym} 820 660 0 0 {name=l87 lab=PH}
C {lab_pin.sym} 820 680 0 0 {name=l88 lab=PHB}
C {lab_pin.sym} 980 700 0 1 {name=l89 lab=AVDD}
C {lab_pin.sym} 980 720 0 1 {name=l90 lab=VSS}
C {tgate.sym} 1200 660 0 0 {name=XT8}
C {lab_pin.sym} 1280 660 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} 1280 680 0 1 {name=l92 lab=SNB}
C {lab_pin.sym} 1120 660 0 0 {name=l93 lab=PH}
C {lab_pin.sym} 1120 680 0 0 {name=l94 lab=PHB}
C {lab_pin.sym} 1280 700 0 1 {name=l95 lab=AVDD}
C {lab_pin.sym} 1280 720 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 660 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l97 lab=CMFB}
C {lab_pin.sym} 1500 690 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l99 lab=SBA}
C {lab_pin.sym} -20 880 0 0 {name=l100 lab=PH}
C {lab_pin.sym} 20 910 0 1 {name=l101 lab=VBREF}
C {lab_pin.sym} 20 880 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l103 lab=SBA2}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=PH}
C {lab_pin.sym} 320 910 0 1 {name=l105 lab=VBREF}
C {lab_pin.sym} 320 880 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l107 lab=SBA}
C {lab_pin.sym} 580 880 0 0 {name=l108 lab=PL}
C {lab_pin.sym} 620 910 0 1 {name=l109 lab=CMFB}
C {lab_pin.sym} 620 880 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l111 lab=SBA2}
C {lab_pin.sym} 880 880 0 0 {name=l112 lab=PL}
C {lab_pin.sym} 920 910 0 1 {name=l113 lab=CMFB}
C {lab_pin.sym} 920 880 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l115 lab=SBB}
C {lab_pin.sym} 1180 880 0 0 {name=l116 lab=PL}
C {lab_pin.sym} 1220 910 0 1 {name=l117 lab=VBREF}
C {lab_pin.sym} 1220 880 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l119 lab=SBB2}
C {lab_pin.sym} 1480 880 0 0 {name=l120 lab=PL}
C {lab_pin.sym} 1520 910 0 1 {name=l121 lab=VBREF}
C {lab_pin.sym} 1520 880 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=SBB}
C {lab_pin.sym} -20 1100 0 0 {name=l124 lab=PH}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=CMFB}
C {lab_pin.sym} 20 1100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l127 lab=SBB2}
C {lab_pin.sym} 280 1100 0 0 {name=l128 lab=PH}
C {lab_pin.sym} 320 1130 0 1 {name=l129 lab=CMFB}
C {lab_pin.sym} 320 1100 0 1 {name=l130 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=IBREF}
C {opin.sym} -300 -320 0 0 {name=p5 lab=CMFB}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=PH}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=PL}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=EN}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=VSS}
