v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MBC1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2.5 uA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MBC2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=AVDD_GATED}
T {cascode gate as in gm_deg} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBK1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=XBK}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=AVDD_GATED}
T {2.5 uA} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MBK3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2380 0 0 1 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 sig_type=std_logic lab=XBK}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=AVDD_GATED}
T {cascode as in gm_deg} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MBK2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2780 0 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode gate as in gm_deg} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=AVDD}
T {BIT inverter on live AVDD, so that no swap joins VREFP to VCM while off} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 380 300 0 1 {name=l38 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MSN01 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 780 300 0 1 {name=l42 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=RA}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {swap, closed by BIT} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSP01 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l45 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1180 300 0 1 {name=l46 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 1220 270 0 0 {name=l47 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {wells of the swap on live AVDD} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MSN02 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 300 0 1 {name=l50 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 1620 330 0 0 {name=l51 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1620 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {swap, closed by BITB} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MSP02 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1980 300 0 1 {name=l54 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 2020 270 0 0 {name=l55 sig_type=std_logic lab=RA}
C {lab_pin.sym} 2020 300 0 0 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MSN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2380 300 0 1 {name=l58 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2420 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {swap, closed by BITB} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MSP11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l61 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2780 300 0 1 {name=l62 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 2820 270 0 0 {name=l63 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2820 300 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSN12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=RB}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {swap, closed by BIT} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSP12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l69 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 600 0 1 {name=l70 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 420 570 0 0 {name=l71 sig_type=std_logic lab=RB}
C {lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MR1 l=0.5u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=FR1}
C {lab_pin.sym} 780 600 0 1 {name=l74 sig_type=std_logic lab=RA}
C {lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=SR1}
C {lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {weak inversion keeps the source up} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MR2 l=0.5u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l77 sig_type=std_logic lab=FR2}
C {lab_pin.sym} 1180 600 0 1 {name=l78 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1220 630 0 0 {name=l79 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {matched} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MTR1 l=2u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l81 sig_type=std_logic lab=SR1}
C {lab_pin.sym} 1580 600 0 1 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {10 uA, saturated at 0.1 V} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MTR2 l=2u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l85 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 1980 600 0 1 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {matched} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RR1 w=1u l=146.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l89 sig_type=std_logic lab=SR1}
C {lab_pin.sym} 2400 630 0 0 {name=l90 sig_type=std_logic lab=SRM}
T {2.5 % shorter than the main pair: its inputs sit 0.13 V higher, which costs 1.7 % of Gm} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RR2 w=1u l=146.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l91 sig_type=std_logic lab=SRM}
C {lab_pin.sym} 2800 630 0 0 {name=l92 sig_type=std_logic lab=SR2}
T {matched} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPR1 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l93 sig_type=std_logic lab=FR1}
C {lab_pin.sym} -20 900 0 1 {name=l94 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 870 0 0 {name=l95 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 20 900 0 0 {name=l96 sig_type=std_logic lab=AVDD_GATED}
T {20 uA, 10 uA left for the cascode} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPR2 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l97 sig_type=std_logic lab=FR2}
C {lab_pin.sym} 380 900 0 1 {name=l98 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 870 0 0 {name=l99 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 420 900 0 0 {name=l100 sig_type=std_logic lab=AVDD_GATED}
T {matched} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MCR1 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 900 0 1 {name=l102 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 870 0 0 {name=l103 sig_type=std_logic lab=FR1}
C {lab_pin.sym} 820 900 0 0 {name=l104 sig_type=std_logic lab=AVDD_GATED}
T {cascode in weak inversion, Vdsat 0.14 V at 85 C, 10 uA out} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MCR2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 900 0 1 {name=l106 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 870 0 0 {name=l107 sig_type=std_logic lab=FR2}
C {lab_pin.sym} 1220 900 0 0 {name=l108 sig_type=std_logic lab=AVDD_GATED}
T {matched} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CWR1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l109 sig_type=std_logic lab=FR1}
C {lab_pin.sym} 1600 930 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {fold wire} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=CWR2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l111 sig_type=std_logic lab=FR2}
C {lab_pin.sym} 2000 930 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {fold wire} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MZF1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l113 sig_type=std_logic lab=FZF}
C {lab_pin.sym} 2380 900 0 1 {name=l114 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2420 870 0 0 {name=l115 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 2420 900 0 0 {name=l116 sig_type=std_logic lab=AVDD_GATED}
T {quarter of a top} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MZF5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l117 sig_type=std_logic lab=FZF}
C {lab_pin.sym} 2780 900 0 1 {name=l118 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2820 930 0 0 {name=l119 sig_type=std_logic lab=SZF}
C {lab_pin.sym} 2820 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {quarter of an input device} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MZF2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 sig_type=std_logic lab=SZF}
C {lab_pin.sym} -20 1200 0 1 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1230 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {quarter of a tail} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MZF3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l125 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 380 1200 0 1 {name=l126 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 1170 0 0 {name=l127 sig_type=std_logic lab=FZF}
C {lab_pin.sym} 420 1200 0 0 {name=l128 sig_type=std_logic lab=AVDD_GATED}
T {quarter of a cascode} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MZF4 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l129 sig_type=std_logic lab=ZSF}
C {lab_pin.sym} 780 1200 0 1 {name=l130 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 820 1230 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {quarter of a sink} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MZF6 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 1180 1200 0 1 {name=l134 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 sig_type=std_logic lab=ZSF}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {cascode, Vds as the sinks} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSFP l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 sig_type=std_logic lab=NSFP}
C {lab_pin.sym} 1580 1200 0 1 {name=l138 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {replica sink, 2.5 times the quarter fold, sets the output CM with the CMFB in gm_deg} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MSFN l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 sig_type=std_logic lab=NSFN}
C {lab_pin.sym} 1980 1200 0 1 {name=l142 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {matched} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MKFP l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l145 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 1200 0 1 {name=l146 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 1230 0 0 {name=l147 sig_type=std_logic lab=NSFP}
C {lab_pin.sym} 2420 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {cascode for Gm Ro, Vdsat 0.14 V at 85 C} 2440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MKFN l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l149 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2780 1200 0 1 {name=l150 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 1230 0 0 {name=l151 sig_type=std_logic lab=NSFN}
C {lab_pin.sym} 2820 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {matched} 2840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MEP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l153 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 1500 0 1 {name=l154 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1470 0 0 {name=l155 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 20 1500 0 0 {name=l156 sig_type=std_logic lab=AVDD_GATED}
T {long L, low leakage} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l157 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 1500 0 1 {name=l158 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 1530 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l161 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 780 1500 0 1 {name=l162 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 1470 0 0 {name=l163 sig_type=std_logic lab=AVDD_GATED}
C {lab_pin.sym} 820 1500 0 0 {name=l164 sig_type=std_logic lab=AVDD_GATED}
T {off clamp} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l169 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1580 1500 0 1 {name=l170 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 1530 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {off clamp} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l173 sig_type=std_logic lab=ZDF}
C {lab_pin.sym} 1980 1500 0 1 {name=l174 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1530 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {off clamp} 2040 1540 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 20 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 40 0 0 {name=p3 lab=BIT}
C {iopin.sym} -400 60 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 80 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 100 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 110 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 140 0 0 {name=p10 lab=AVDD_GATED}
C {iopin.sym} -400 150 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
