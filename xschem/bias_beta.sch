v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=EN}
C {iopin.sym} 0 20 0 0 {name=p2 lab=IB_OPA}
C {iopin.sym} 0 40 0 0 {name=p3 lab=IB_DSM}
C {iopin.sym} 0 60 0 0 {name=p4 lab=VCMI}
C {iopin.sym} 0 80 0 0 {name=p5 lab=AVDD}
C {iopin.sym} 0 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -30 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {minimum L leaks least at ff_hot} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 160 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 320 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit, 2.5 uA in moderate inversion} 650 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MN2_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l13 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 580 480 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 510 0 1 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 620 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4 units} 650 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MN2_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l17 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 580 640 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 670 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 620 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN2_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l21 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 580 800 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 830 0 1 {name=l23 sig_type=std_logic lab=rs}
C {lab_pin.sym} 620 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MN2_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l25 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 580 960 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 990 0 1 {name=l27 sig_type=std_logic lab=rs}
C {lab_pin.sym} 620 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=MNcore_sw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 1120 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1150 0 1 {name=l31 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 620 1120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {stacks the off leakage} 650 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1280 0 0 {name=Rs w=0.5e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 1250 0 0 {name=l33 sig_type=std_logic lab=rs}
C {lab_pin.sym} 600 1310 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {sets 2.5 uA} 660 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1440 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l35 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 1440 0 0 {name=l36 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 1410 0 1 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 1440 0 1 {name=l38 sig_type=std_logic lab=AVDD}
T {mirror, long L for matching} 650 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l39 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 1600 0 0 {name=l40 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 1570 0 1 {name=l41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 1600 0 1 {name=l42 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MPst l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l43 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 1760 0 0 {name=l44 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 1730 0 1 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 1760 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {weak pull-up, tens of nA} 650 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNst l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l47 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 0 0 0 {name=l48 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 30 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {must win over MPst at ss_cold} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNkick l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l51 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 160 0 0 {name=l52 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 190 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNstoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l55 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 320 0 0 {name=l56 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1020 350 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MNoff_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l59 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 980 480 0 0 {name=l60 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1020 510 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {bias gates to the off rails} 1050 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MPoff_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l63 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 640 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 610 0 1 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 640 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNopa_sw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l67 sig_type=std_logic lab=IB_OPA}
C {lab_pin.sym} 980 800 0 0 {name=l68 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 830 0 1 {name=l69 sig_type=std_logic lab=opa_drain}
C {lab_pin.sym} 1020 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {in series so that two off devices share the leakage} 1050 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MNopa_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l71 sig_type=std_logic lab=opa_drain}
C {lab_pin.sym} 980 960 0 0 {name=l72 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 990 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 960 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {4 units, 10 uA} 1050 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=MNopa_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 1 {name=l75 sig_type=std_logic lab=opa_drain}
C {lab_pin.sym} 980 1120 0 0 {name=l76 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 1150 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1120 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=MNopa_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 1 {name=l79 sig_type=std_logic lab=opa_drain}
C {lab_pin.sym} 980 1280 0 0 {name=l80 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 1310 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1280 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MNopa_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l83 sig_type=std_logic lab=opa_drain}
C {lab_pin.sym} 980 1440 0 0 {name=l84 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 1470 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNdsm_sw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l87 sig_type=std_logic lab=IB_DSM}
C {lab_pin.sym} 980 1600 0 0 {name=l88 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 1630 0 1 {name=l89 sig_type=std_logic lab=dsm_drain}
C {lab_pin.sym} 1020 1600 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MNdsm_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l91 sig_type=std_logic lab=dsm_drain}
C {lab_pin.sym} 980 1760 0 0 {name=l92 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 1790 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1760 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {4 units, 10 uA} 1050 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNdsm_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 sig_type=std_logic lab=dsm_drain}
C {lab_pin.sym} 1380 0 0 0 {name=l96 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 30 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MNdsm_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l99 sig_type=std_logic lab=dsm_drain}
C {lab_pin.sym} 1380 160 0 0 {name=l100 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 190 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MNdsm_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l103 sig_type=std_logic lab=dsm_drain}
C {lab_pin.sym} 1380 320 0 0 {name=l104 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 350 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MPdiv l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l107 sig_type=std_logic lab=div_top}
C {lab_pin.sym} 1380 480 0 0 {name=l108 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1420 450 0 1 {name=l109 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 480 0 1 {name=l110 sig_type=std_logic lab=AVDD}
T {opens the divider when off} 1450 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=Rdiv0 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 610 0 0 {name=l111 sig_type=std_logic lab=div_top}
C {lab_pin.sym} 1400 670 0 0 {name=l112 sig_type=std_logic lab=div_2}
T {AVDD/4 from four equal units, 3 uA} 1460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=Rdiv1 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l113 sig_type=std_logic lab=div_2}
C {lab_pin.sym} 1400 830 0 0 {name=l114 sig_type=std_logic lab=div_1}
C {sg13g2_pr/rppd.sym} 1400 960 0 0 {name=Rdiv2 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 930 0 0 {name=l115 sig_type=std_logic lab=div_1}
C {lab_pin.sym} 1400 990 0 0 {name=l116 sig_type=std_logic lab=vcm_ref}
C {sg13g2_pr/rppd.sym} 1400 1120 0 0 {name=Rdiv3 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 1090 0 0 {name=l117 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1400 1150 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MPtail l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 1 {name=l119 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 1280 0 0 {name=l120 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1250 0 1 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 1280 0 1 {name=l122 sig_type=std_logic lab=AVDD}
T {2.5 uA} 1450 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MPin_ref l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l123 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1380 1440 0 0 {name=l124 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1420 1410 0 1 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 1440 0 1 {name=l126 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPin_fb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 1 {name=l127 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 1380 1600 0 0 {name=l128 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1420 1570 0 1 {name=l129 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 1600 0 1 {name=l130 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=MNload_d l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l131 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1380 1760 0 0 {name=l132 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1420 1790 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1760 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNload l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l135 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 1780 0 0 0 {name=l136 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1820 30 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 160 0 0 {name=Cc model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 130 0 0 {name=l139 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 1800 190 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {dominant pole below the follower pole} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNoff_amp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l141 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 1780 320 0 0 {name=l142 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 350 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=MPfollow_sw l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l145 sig_type=std_logic lab=follow_top}
C {lab_pin.sym} 1780 480 0 0 {name=l146 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 450 0 1 {name=l147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 480 0 1 {name=l148 sig_type=std_logic lab=AVDD}
T {cuts the follower leakage} 1850 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MNfollow l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l149 sig_type=std_logic lab=follow_top}
C {lab_pin.sym} 1780 640 0 0 {name=l150 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 1820 670 0 1 {name=l151 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1820 640 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {source follower} 1850 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNsink_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l153 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1780 800 0 0 {name=l154 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {5 uA} 1850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MNsink_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l157 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1780 960 0 0 {name=l158 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 990 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1120 0 0 {name=MNoff_vcmi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l161 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1780 1120 0 0 {name=l162 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 1150 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1120 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1280 0 0 {name=Cvcmi model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 0 {name=l165 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 1310 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {2.4 pF decoupling} 1860 1320 0 0 0.2 0.2 {}
