v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RB w=1e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=NB}
T {150 kohm, sets about 6 uA into the mirror} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 0 0 1 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {mirror diode} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTA l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {about 12 uA at tt, wide for a small Vds at ss_cold under the low pair} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTB l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 0 0 1 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {matched to MTA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 300 0 1 {name=l16 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {32/1 each of four, balanced at the trip, weak inversion} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MA2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 300 0 1 {name=l20 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 420 330 0 0 {name=l21 sig_type=std_logic lab=SA}
C {lab_pin.sym} 420 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {matched to MA1} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 300 0 1 {name=l24 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 820 330 0 0 {name=l25 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {matched to MA1} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MB2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 300 0 1 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {matched to MA1} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLP w=1e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 630 0 0 {name=l32 sig_type=std_logic lab=OUTP}
T {30 kohm load, gain about 4, 2 ns into the latch} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RLN w=1e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 400 630 0 0 {name=l34 sig_type=std_logic lab=OUTN}
T {matched to RLP} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 630 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {wire} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 630 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {wire} 1240 640 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 20 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 40 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 60 0 0 {name=p4 lab=REFN}
C {opin.sym} -400 80 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 120 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VSS}
