v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 20 0 0 {name=p2 lab=EN}
C {opin.sym} 0 40 0 0 {name=p3 lab=PH}
C {opin.sym} 0 60 0 0 {name=p4 lab=PL}
C {opin.sym} 0 80 0 0 {name=p5 lab=PHE}
C {opin.sym} 0 100 0 0 {name=p6 lab=PLE}
C {opin.sym} 0 120 0 0 {name=p7 lab=STBH}
C {opin.sym} 0 140 0 0 {name=p8 lab=STBL}
C {opin.sym} 0 160 0 0 {name=p9 lab=LSTB}
C {iopin.sym} 0 180 0 0 {name=p10 lab=DVDD}
C {iopin.sym} 0 200 0 0 {name=p11 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=xenb VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 0 0 1 {name=l2 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 200 0 0 {name=xckb VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 180 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 220 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 660 200 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=xck VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 400 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 640 400 0 1 {name=l7 sig_type=std_logic lab=ck}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 600 0 0 {name=xhraw VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 580 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 540 620 0 0 {name=l9 sig_type=std_logic lab=pl_back}
C {lab_pin.sym} 660 600 0 1 {name=l10 sig_type=std_logic lab=ph_raw}
T {PH waits for PL at its output} 540 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 800 0 0 {name=xlraw VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 760 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 800 0 0 {name=l12 sig_type=std_logic lab=ph_back}
C {lab_pin.sym} 540 840 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 800 0 1 {name=l14 sig_type=std_logic lab=pl_raw}
T {PL waits for PH at its output} 540 880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1000 0 0 {name=xhe VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 980 0 0 {name=l15 sig_type=std_logic lab=ph_raw}
C {lab_pin.sym} 540 1020 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 660 1000 0 1 {name=l17 sig_type=std_logic lab=phe_int}
T {matches the OR delay of PH} 540 1080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 1200 0 0 {name=xhebuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 1200 0 0 {name=l18 sig_type=std_logic lab=phe_int}
C {lab_pin.sym} 640 1200 0 1 {name=l19 sig_type=std_logic lab=PHE}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 1400 0 0 {name=xhlead1 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 1400 0 0 {name=l20 sig_type=std_logic lab=ph_raw}
C {lab_pin.sym} 640 1400 0 1 {name=l21 sig_type=std_logic lab=ph_lead1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 600 1600 0 0 {name=xhlead2 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 1600 0 0 {name=l22 sig_type=std_logic lab=ph_lead1}
C {lab_pin.sym} 640 1600 0 1 {name=l23 sig_type=std_logic lab=ph_lead2}
T {early lead about 0.5 ns} 540 1680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 1800 0 0 {name=xhmain VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 1780 0 0 {name=l24 sig_type=std_logic lab=ph_raw}
C {lab_pin.sym} 540 1820 0 0 {name=l25 sig_type=std_logic lab=ph_lead2}
C {lab_pin.sym} 660 1800 0 1 {name=l26 sig_type=std_logic lab=ph_int}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 2000 0 0 {name=xhbuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 2000 0 0 {name=l27 sig_type=std_logic lab=ph_int}
C {lab_pin.sym} 640 2000 0 1 {name=l28 sig_type=std_logic lab=PH}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 2200 0 0 {name=xhgap1 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 2200 0 0 {name=l29 sig_type=std_logic lab=PH}
C {lab_pin.sym} 640 2200 0 1 {name=l30 sig_type=std_logic lab=ph_gap1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1000 0 0 0 {name=xhgap2 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l31 sig_type=std_logic lab=ph_gap1}
C {lab_pin.sym} 1040 0 0 1 {name=l32 sig_type=std_logic lab=ph_back}
T {gap >= 0.5 ns at ff_hot} 940 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 200 0 0 {name=xle VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 180 0 0 {name=l33 sig_type=std_logic lab=pl_raw}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 200 0 1 {name=l35 sig_type=std_logic lab=ple_int}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 400 0 0 {name=xlebuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l36 sig_type=std_logic lab=ple_int}
C {lab_pin.sym} 1040 400 0 1 {name=l37 sig_type=std_logic lab=PLE}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 600 0 0 {name=xllead1 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 600 0 0 {name=l38 sig_type=std_logic lab=pl_raw}
C {lab_pin.sym} 1040 600 0 1 {name=l39 sig_type=std_logic lab=pl_lead1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1000 800 0 0 {name=xllead2 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 800 0 0 {name=l40 sig_type=std_logic lab=pl_lead1}
C {lab_pin.sym} 1040 800 0 1 {name=l41 sig_type=std_logic lab=pl_lead2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 1000 0 0 {name=xlmain VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 980 0 0 {name=l42 sig_type=std_logic lab=pl_raw}
C {lab_pin.sym} 940 1020 0 0 {name=l43 sig_type=std_logic lab=pl_lead2}
C {lab_pin.sym} 1060 1000 0 1 {name=l44 sig_type=std_logic lab=pl_int}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 1200 0 0 {name=xlbuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 1200 0 0 {name=l45 sig_type=std_logic lab=pl_int}
C {lab_pin.sym} 1040 1200 0 1 {name=l46 sig_type=std_logic lab=PL}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 1400 0 0 {name=xlgap1 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 1400 0 0 {name=l47 sig_type=std_logic lab=PL}
C {lab_pin.sym} 1040 1400 0 1 {name=l48 sig_type=std_logic lab=pl_gap1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1000 1600 0 0 {name=xlgap2 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 1600 0 0 {name=l49 sig_type=std_logic lab=pl_gap1}
C {lab_pin.sym} 1040 1600 0 1 {name=l50 sig_type=std_logic lab=pl_back}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 1800 0 0 {name=xline1 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 1800 0 0 {name=l51 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1040 1800 0 1 {name=l52 sig_type=std_logic lab=ck_tap1}
T {11 stages give >= 3 ns at ff_hot} 940 1880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 2000 0 0 {name=xline2 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 2000 0 0 {name=l53 sig_type=std_logic lab=ck_tap1}
C {lab_pin.sym} 1040 2000 0 1 {name=l54 sig_type=std_logic lab=ck_tap2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 2200 0 0 {name=xline3 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 2200 0 0 {name=l55 sig_type=std_logic lab=ck_tap2}
C {lab_pin.sym} 1040 2200 0 1 {name=l56 sig_type=std_logic lab=ck_tap3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 0 0 0 {name=xline4 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 0 0 0 {name=l57 sig_type=std_logic lab=ck_tap3}
C {lab_pin.sym} 1440 0 0 1 {name=l58 sig_type=std_logic lab=ck_tap4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 200 0 0 {name=xline5 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 200 0 0 {name=l59 sig_type=std_logic lab=ck_tap4}
C {lab_pin.sym} 1440 200 0 1 {name=l60 sig_type=std_logic lab=ck_tap5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 400 0 0 {name=xline6 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 400 0 0 {name=l61 sig_type=std_logic lab=ck_tap5}
C {lab_pin.sym} 1440 400 0 1 {name=l62 sig_type=std_logic lab=ck_tap6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 600 0 0 {name=xline7 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 600 0 0 {name=l63 sig_type=std_logic lab=ck_tap6}
C {lab_pin.sym} 1440 600 0 1 {name=l64 sig_type=std_logic lab=ck_tap7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 800 0 0 {name=xline8 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 800 0 0 {name=l65 sig_type=std_logic lab=ck_tap7}
C {lab_pin.sym} 1440 800 0 1 {name=l66 sig_type=std_logic lab=ck_tap8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 1000 0 0 {name=xline9 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1000 0 0 {name=l67 sig_type=std_logic lab=ck_tap8}
C {lab_pin.sym} 1440 1000 0 1 {name=l68 sig_type=std_logic lab=ck_tap9}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 1200 0 0 {name=xline10 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1200 0 0 {name=l69 sig_type=std_logic lab=ck_tap9}
C {lab_pin.sym} 1440 1200 0 1 {name=l70 sig_type=std_logic lab=ck_tap10}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 1400 0 0 {name=xline11 VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1400 0 0 {name=l71 sig_type=std_logic lab=ck_tap10}
C {lab_pin.sym} 1440 1400 0 1 {name=l72 sig_type=std_logic lab=ck_delay}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1600 0 0 {name=xdelayb VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1600 0 0 {name=l73 sig_type=std_logic lab=ck_delay}
C {lab_pin.sym} 1440 1600 0 1 {name=l74 sig_type=std_logic lab=ck_delay_b}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1400 1800 0 0 {name=xsh VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 1760 0 0 {name=l75 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1340 1800 0 0 {name=l76 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1340 1840 0 0 {name=l77 sig_type=std_logic lab=ck_delay_b}
C {lab_pin.sym} 1460 1800 0 1 {name=l78 sig_type=std_logic lab=stbh_int}
T {from the fall of PHE until the line falls} 1340 1880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 2000 0 0 {name=xshbuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 2000 0 0 {name=l79 sig_type=std_logic lab=stbh_int}
C {lab_pin.sym} 1440 2000 0 1 {name=l80 sig_type=std_logic lab=STBH}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1400 2200 0 0 {name=xsl VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 2160 0 0 {name=l81 sig_type=std_logic lab=PLE}
C {lab_pin.sym} 1340 2200 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1340 2240 0 0 {name=l83 sig_type=std_logic lab=ck_delay}
C {lab_pin.sym} 1460 2200 0 1 {name=l84 sig_type=std_logic lab=stbl_int}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 0 0 0 {name=xslbuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1760 0 0 0 {name=l85 sig_type=std_logic lab=stbl_int}
C {lab_pin.sym} 1840 0 0 1 {name=l86 sig_type=std_logic lab=STBL}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 200 0 0 {name=xls VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 180 0 0 {name=l87 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1740 220 0 0 {name=l88 sig_type=std_logic lab=ck_delay}
C {lab_pin.sym} 1860 200 0 1 {name=l89 sig_type=std_logic lab=lstb_int}
T {from the rising CLK edge for one line delay} 1740 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 400 0 0 {name=xlsbuf VDD=DVDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1760 400 0 0 {name=l90 sig_type=std_logic lab=lstb_int}
C {lab_pin.sym} 1840 400 0 1 {name=l91 sig_type=std_logic lab=LSTB}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=Cw_PH model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l92 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1800 510 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 640 0 0 {name=Cw_PL model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 610 0 0 {name=l94 sig_type=std_logic lab=PL}
C {lab_pin.sym} 1800 670 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=Cw_PHE model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l96 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1800 830 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 960 0 0 {name=Cw_PLE model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l98 sig_type=std_logic lab=PLE}
C {lab_pin.sym} 1800 990 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1120 0 0 {name=Cw_STBH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l100 sig_type=std_logic lab=STBH}
C {lab_pin.sym} 1800 1150 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1280 0 0 {name=Cw_STBL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 0 {name=l102 sig_type=std_logic lab=STBL}
C {lab_pin.sym} 1800 1310 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1440 0 0 {name=Cw_LSTB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l104 sig_type=std_logic lab=LSTB}
C {lab_pin.sym} 1800 1470 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {route to the blocks} 1860 1480 0 0 0.2 0.2 {}
