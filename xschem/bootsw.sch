v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {about 100 ohm at 0.9 V, ss_cold} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BOT}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {tracks A onto the cap bottom} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=BOT}
T {150 fF, five times the gate load} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=TOP}
T {cap top to gate} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=CHARGE}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=TOP}
T {recharge from the gated rail, well on TOP} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MBOT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=BOT}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=CKB}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VSS}
T {recharge bottom, 0.5 ns on the capacitor} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=X}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=BOT}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=VSS}
T {holds X at A while on} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l27 lab=X}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 320 250 0 1 {name=l29 lab=BOT}
C {lab_pin.sym} 320 220 0 1 {name=l30 lab=VSS}
T {starts the turn-on} 330 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=CHARGE}
C {lab_pin.sym} 580 220 0 0 {name=l32 lab=CK}
C {lab_pin.sym} 620 250 0 1 {name=l33 lab=X}
C {lab_pin.sym} 620 220 0 1 {name=l34 lab=CHARGE}
T {turns MTOP off, falls with the gated rail} 630 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MGC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l35 lab=GATE}
C {lab_pin.sym} 880 220 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 920 250 0 1 {name=l37 lab=MID}
C {lab_pin.sym} 920 220 0 1 {name=l38 lab=VSS}
T {cascode keeps Vds under AVDD} 930 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MGO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l39 lab=MID}
C {lab_pin.sym} 1180 220 0 0 {name=l40 lab=CKB}
C {lab_pin.sym} 1220 250 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l42 lab=VSS}
T {gate discharge and hold while off, 1.5 um for less gate leakage at 15 ps more turn-off} 1230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 1480 220 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 1520 250 0 1 {name=l45 lab=CKB}
C {lab_pin.sym} 1520 220 0 1 {name=l46 lab=AVDD}
T {own inverter on live AVDD} 1530 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=CKB}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=CK}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=STACK}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=VSS}
T {stacked pair, about a quarter of one device's leakage while off} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=STACK}
C {lab_pin.sym} -20 660 0 0 {name=l56 lab=CK}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 440 0 0 {name=CPG model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=l51 lab=GATE}
C {lab_pin.sym} 300 470 0 0 {name=l52 lab=VSS}
T {gate wiring} 330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=CPT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 410 0 0 {name=l53 lab=TOP}
C {lab_pin.sym} 600 470 0 0 {name=l54 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=CK}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=CHARGE}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=VSS}
