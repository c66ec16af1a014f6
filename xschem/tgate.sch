v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {low side} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=AVDD}
T {twice the NMOS for equal drive} 330 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=VSS}
