v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBN1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=XBN}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {2.5 uA copy} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {held on: a gate on VCP deadlocks at start-up, since VCP needs this branch} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MBN2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {quarter of a tail} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MBC1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2.5 uA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MBC2 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {long diode sets the cascode gate} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBK1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=XBK}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=AVDD}
T {2.5 uA} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MBK3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2380 0 0 1 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 sig_type=std_logic lab=XBK}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {cascode} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MBK2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2780 0 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {long diode sets the cascode gate} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=SUM}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {sense, weak inversion, 8u/1u to hold the CM spread over mismatch} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 300 0 1 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 780 300 0 1 {name=l42 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {sense, weak inversion} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 300 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 330 0 0 {name=l47 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {matched} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MTA1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1580 300 0 1 {name=l50 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1620 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {2.2 uA, a copy of the fold current} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MTA2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1980 300 0 1 {name=l54 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 2020 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MTB1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 2380 300 0 1 {name=l58 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MTB2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l61 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 2780 300 0 1 {name=l62 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 2820 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RA w=0.5u l=290u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l65 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 0 630 0 0 {name=l66 sig_type=std_logic lab=SA2}
T {150 kohm, linear to about +-0.3 V with 2.2 uA tails} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RB w=0.5u l=290u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l67 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 400 630 0 0 {name=l68 sig_type=std_logic lab=SB2}
T {matched} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MX1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l69 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 780 600 0 1 {name=l70 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 570 0 0 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 600 0 0 {name=l72 sig_type=std_logic lab=AVDD}
T {wide, keeps SUM above 0.65 V} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MX2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l73 sig_type=std_logic lab=XY}
C {lab_pin.sym} 1180 600 0 1 {name=l74 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1220 570 0 0 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 600 0 0 {name=l76 sig_type=std_logic lab=AVDD}
T {1:1} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MX3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l77 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1580 600 0 1 {name=l78 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 570 0 0 {name=l79 sig_type=std_logic lab=XY}
C {lab_pin.sym} 1620 600 0 0 {name=l80 sig_type=std_logic lab=AVDD}
T {cascode, Vds as MX1} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MY l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l81 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1980 600 0 1 {name=l82 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2020 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {each sink in gm_deg mirrors it at about 0.7, since one 8 um finger carries more per um than the sinks' 4 um fingers} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MY2 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l85 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2380 600 0 1 {name=l86 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 630 0 0 {name=l87 sig_type=std_logic lab=YS}
C {lab_pin.sym} 2420 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {cascode, Vds as the sinks} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l89 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2800 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l91 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 0 930 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire to gm_deg} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MEP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l93 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 900 0 1 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 870 0 0 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 900 0 0 {name=l96 sig_type=std_logic lab=AVDD}
T {long L, low leakage} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l97 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 900 0 1 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 930 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l101 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 900 0 1 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 870 0 0 {name=l103 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 900 0 0 {name=l104 sig_type=std_logic lab=AVDD}
T {off clamp} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l105 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1580 900 0 1 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 870 0 0 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 900 0 0 {name=l108 sig_type=std_logic lab=AVDD}
T {off clamp} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1980 900 0 1 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 930 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {off clamp} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l113 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2380 900 0 1 {name=l114 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2420 930 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {off clamp} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l117 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2780 900 0 1 {name=l118 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 930 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {off clamp} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MF1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l200 sig_type=std_logic lab=FOLD_TOP}
C {lab_pin.sym} -20 1200 0 1 {name=l201 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1170 0 0 {name=l202 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1200 0 0 {name=l203 sig_type=std_logic lab=AVDD}
T {quarter of a top} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MF5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l204 sig_type=std_logic lab=FOLD_TOP}
C {lab_pin.sym} 380 1200 0 1 {name=l205 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 1230 0 0 {name=l206 sig_type=std_logic lab=FOLD_SRC}
C {lab_pin.sym} 420 1200 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {quarter of an input device, at the input common mode} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MF2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l208 sig_type=std_logic lab=FOLD_SRC}
C {lab_pin.sym} 780 1200 0 1 {name=l209 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1230 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {quarter of a tail} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MF4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l212 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1180 1200 0 1 {name=l213 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 1170 0 0 {name=l214 sig_type=std_logic lab=FOLD_TOP}
C {lab_pin.sym} 1220 1200 0 0 {name=l215 sig_type=std_logic lab=AVDD}
T {quarter of a cascode} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MF3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l216 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1580 1200 0 1 {name=l217 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1620 1230 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {carries a quarter of the fold current. The sense tails copy it, so the CMFB share follows the fold over corners and the CM stays within 30 mV} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l220 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1980 1200 0 1 {name=l221 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1230 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {off clamp} 2040 1240 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 20 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 40 0 0 {name=p3 lab=VCM}
C {opin.sym} -400 60 0 0 {name=p4 lab=CMFB}
C {iopin.sym} -400 80 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 100 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VSS}
