v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -360 120 -360 {}
L 4 -120 360 120 360 {}
L 4 -120 -360 -120 360 {}
L 4 120 -360 120 360 {}
B 5 -142.5 -332.5 -137.5 -327.5 {name=ROLE0 dir=in}
L 4 -140 -330 -120 -330 {}
T {ROLE0} -116 -338 0 0 0.15 0.15 {}
B 5 -142.5 -312.5 -137.5 -307.5 {name=ROLE1 dir=in}
L 4 -140 -310 -120 -310 {}
T {ROLE1} -116 -318 0 0 0.15 0.15 {}
B 5 -142.5 -292.5 -137.5 -287.5 {name=ROLE2 dir=in}
L 4 -140 -290 -120 -290 {}
T {ROLE2} -116 -298 0 0 0.15 0.15 {}
B 5 -142.5 -272.5 -137.5 -267.5 {name=ROLE3 dir=in}
L 4 -140 -270 -120 -270 {}
T {ROLE3} -116 -278 0 0 0.15 0.15 {}
B 5 -142.5 -252.5 -137.5 -247.5 {name=ROLE4 dir=in}
L 4 -140 -250 -120 -250 {}
T {ROLE4} -116 -258 0 0 0.15 0.15 {}
B 5 -142.5 -232.5 -137.5 -227.5 {name=ROLE5 dir=in}
L 4 -140 -230 -120 -230 {}
T {ROLE5} -116 -238 0 0 0.15 0.15 {}
B 5 -142.5 -212.5 -137.5 -207.5 {name=ROLE6 dir=in}
L 4 -140 -210 -120 -210 {}
T {ROLE6} -116 -218 0 0 0.15 0.15 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=ROLE7 dir=in}
L 4 -140 -190 -120 -190 {}
T {ROLE7} -116 -198 0 0 0.15 0.15 {}
B 5 -142.5 -172.5 -137.5 -167.5 {name=ROLE8 dir=in}
L 4 -140 -170 -120 -170 {}
T {ROLE8} -116 -178 0 0 0.15 0.15 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=ROLE9 dir=in}
L 4 -140 -150 -120 -150 {}
T {ROLE9} -116 -158 0 0 0.15 0.15 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=ROLE10 dir=in}
L 4 -140 -130 -120 -130 {}
T {ROLE10} -116 -138 0 0 0.15 0.15 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=ROLE11 dir=in}
L 4 -140 -110 -120 -110 {}
T {ROLE11} -116 -118 0 0 0.15 0.15 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=ROLE12 dir=in}
L 4 -140 -90 -120 -90 {}
T {ROLE12} -116 -98 0 0 0.15 0.15 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=ROLE13 dir=in}
L 4 -140 -70 -120 -70 {}
T {ROLE13} -116 -78 0 0 0.15 0.15 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=ROLE14 dir=in}
L 4 -140 -50 -120 -50 {}
T {ROLE14} -116 -58 0 0 0.15 0.15 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=ROLE15 dir=in}
L 4 -140 -30 -120 -30 {}
T {ROLE15} -116 -38 0 0 0.15 0.15 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=ROLE16 dir=in}
L 4 -140 -10 -120 -10 {}
T {ROLE16} -116 -18 0 0 0.15 0.15 {}
B 5 -142.5 7.5 -137.5 12.5 {name=ROLE17 dir=in}
L 4 -140 10 -120 10 {}
T {ROLE17} -116 2 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=ROLE18 dir=in}
L 4 -140 30 -120 30 {}
T {ROLE18} -116 22 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=ROLE19 dir=in}
L 4 -140 50 -120 50 {}
T {ROLE19} -116 42 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=ROLE20 dir=in}
L 4 -140 70 -120 70 {}
T {ROLE20} -116 62 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=ROLE21 dir=in}
L 4 -140 90 -120 90 {}
T {ROLE21} -116 82 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=ROLE22 dir=in}
L 4 -140 110 -120 110 {}
T {ROLE22} -116 102 0 0 0.15 0.15 {}
B 5 -142.5 127.5 -137.5 132.5 {name=ROLE23 dir=in}
L 4 -140 130 -120 130 {}
T {ROLE23} -116 122 0 0 0.15 0.15 {}
B 5 -142.5 147.5 -137.5 152.5 {name=ROLE24 dir=in}
L 4 -140 150 -120 150 {}
T {ROLE24} -116 142 0 0 0.15 0.15 {}
B 5 -142.5 167.5 -137.5 172.5 {name=ROLE25 dir=in}
L 4 -140 170 -120 170 {}
T {ROLE25} -116 162 0 0 0.15 0.15 {}
B 5 -142.5 187.5 -137.5 192.5 {name=PH dir=in}
L 4 -140 190 -120 190 {}
T {PH} -116 182 0 0 0.15 0.15 {}
B 5 -142.5 207.5 -137.5 212.5 {name=PL dir=in}
L 4 -140 210 -120 210 {}
T {PL} -116 202 0 0 0.15 0.15 {}
B 5 -142.5 227.5 -137.5 232.5 {name=PHE dir=in}
L 4 -140 230 -120 230 {}
T {PHE} -116 222 0 0 0.15 0.15 {}
B 5 -142.5 247.5 -137.5 252.5 {name=PLE dir=in}
L 4 -140 250 -120 250 {}
T {PLE} -116 242 0 0 0.15 0.15 {}
B 5 -142.5 267.5 -137.5 272.5 {name=STBH dir=in}
L 4 -140 270 -120 270 {}
T {STBH} -116 262 0 0 0.15 0.15 {}
B 5 -142.5 287.5 -137.5 292.5 {name=STBL dir=in}
L 4 -140 290 -120 290 {}
T {STBL} -116 282 0 0 0.15 0.15 {}
B 5 -142.5 307.5 -137.5 312.5 {name=HI dir=in}
L 4 -140 310 -120 310 {}
T {HI} -116 302 0 0 0.15 0.15 {}
B 5 -142.5 327.5 -137.5 332.5 {name=LO dir=in}
L 4 -140 330 -120 330 {}
T {LO} -116 322 0 0 0.15 0.15 {}
B 5 137.5 -332.5 142.5 -327.5 {name=A_TOP dir=out}
L 4 120 -330 140 -330 {}
T {A_TOP} 116 -338 0 1 0.15 0.15 {}
B 5 137.5 -312.5 142.5 -307.5 {name=A_OPIN dir=out}
L 4 120 -310 140 -310 {}
T {A_OPIN} 116 -318 0 1 0.15 0.15 {}
B 5 137.5 -292.5 142.5 -287.5 {name=A_IN dir=out}
L 4 120 -290 140 -290 {}
T {A_IN} 116 -298 0 1 0.15 0.15 {}
B 5 137.5 -272.5 142.5 -267.5 {name=A_CSO dir=out}
L 4 120 -270 140 -270 {}
T {A_CSO} 116 -278 0 1 0.15 0.15 {}
B 5 137.5 -252.5 142.5 -247.5 {name=A_CFO dir=out}
L 4 120 -250 140 -250 {}
T {A_CFO} 116 -258 0 1 0.15 0.15 {}
B 5 137.5 -232.5 142.5 -227.5 {name=A_DP dir=out}
L 4 120 -230 140 -230 {}
T {A_DP} 116 -238 0 1 0.15 0.15 {}
B 5 137.5 -212.5 142.5 -207.5 {name=A_DPB dir=out}
L 4 120 -210 140 -210 {}
T {A_DPB} 116 -218 0 1 0.15 0.15 {}
B 5 137.5 -192.5 142.5 -187.5 {name=A_DN dir=out}
L 4 120 -190 140 -190 {}
T {A_DN} 116 -198 0 1 0.15 0.15 {}
B 5 137.5 -172.5 142.5 -167.5 {name=A_DNB dir=out}
L 4 120 -170 140 -170 {}
T {A_DNB} 116 -178 0 1 0.15 0.15 {}
B 5 137.5 -152.5 142.5 -147.5 {name=A_DZ dir=out}
L 4 120 -150 140 -150 {}
T {A_DZ} 116 -158 0 1 0.15 0.15 {}
B 5 137.5 -132.5 142.5 -127.5 {name=B_TOP dir=out}
L 4 120 -130 140 -130 {}
T {B_TOP} 116 -138 0 1 0.15 0.15 {}
B 5 137.5 -112.5 142.5 -107.5 {name=B_OPIN dir=out}
L 4 120 -110 140 -110 {}
T {B_OPIN} 116 -118 0 1 0.15 0.15 {}
B 5 137.5 -92.5 142.5 -87.5 {name=B_CSO dir=out}
L 4 120 -90 140 -90 {}
T {B_CSO} 116 -98 0 1 0.15 0.15 {}
B 5 137.5 -72.5 142.5 -67.5 {name=B_CFO dir=out}
L 4 120 -70 140 -70 {}
T {B_CFO} 116 -78 0 1 0.15 0.15 {}
B 5 137.5 -52.5 142.5 -47.5 {name=B_DP dir=out}
L 4 120 -50 140 -50 {}
T {B_DP} 116 -58 0 1 0.15 0.15 {}
B 5 137.5 -32.5 142.5 -27.5 {name=B_DPB dir=out}
L 4 120 -30 140 -30 {}
T {B_DPB} 116 -38 0 1 0.15 0.15 {}
B 5 137.5 -12.5 142.5 -7.5 {name=B_DN dir=out}
L 4 120 -10 140 -10 {}
T {B_DN} 116 -18 0 1 0.15 0.15 {}
B 5 137.5 7.5 142.5 12.5 {name=B_DNB dir=out}
L 4 120 10 140 10 {}
T {B_DNB} 116 2 0 1 0.15 0.15 {}
B 5 137.5 27.5 142.5 32.5 {name=B_DZ dir=out}
L 4 120 30 140 30 {}
T {B_DZ} 116 22 0 1 0.15 0.15 {}
B 5 137.5 47.5 142.5 52.5 {name=OA_RST dir=out}
L 4 120 50 140 50 {}
T {OA_RST} 116 42 0 1 0.15 0.15 {}
B 5 137.5 67.5 142.5 72.5 {name=SUB_IN dir=out}
L 4 120 70 140 70 {}
T {SUB_IN} 116 62 0 1 0.15 0.15 {}
B 5 137.5 87.5 142.5 92.5 {name=SUB_RES dir=out}
L 4 120 90 140 90 {}
T {SUB_RES} 116 82 0 1 0.15 0.15 {}
B 5 137.5 107.5 142.5 112.5 {name=STB dir=out}
L 4 120 110 140 110 {}
T {STB} 116 102 0 1 0.15 0.15 {}
B 5 137.5 127.5 142.5 132.5 {name=HS0 dir=out}
L 4 120 130 140 130 {}
T {HS0} 116 122 0 1 0.15 0.15 {}
B 5 137.5 147.5 142.5 152.5 {name=HS1 dir=out}
L 4 120 150 140 150 {}
T {HS1} 116 142 0 1 0.15 0.15 {}
B 5 137.5 167.5 142.5 172.5 {name=HG0 dir=out}
L 4 120 170 140 170 {}
T {HG0} 116 162 0 1 0.15 0.15 {}
B 5 137.5 187.5 142.5 192.5 {name=HG1 dir=out}
L 4 120 190 140 190 {}
T {HG1} 116 182 0 1 0.15 0.15 {}
B 5 137.5 207.5 142.5 212.5 {name=INT_RST dir=out}
L 4 120 210 140 210 {}
T {INT_RST} 116 202 0 1 0.15 0.15 {}
B 5 137.5 227.5 142.5 232.5 {name=CMP_HI0 dir=out}
L 4 120 230 140 230 {}
T {CMP_HI0} 116 222 0 1 0.15 0.15 {}
B 5 137.5 247.5 142.5 252.5 {name=CMP_HI1 dir=out}
L 4 120 250 140 250 {}
T {CMP_HI1} 116 242 0 1 0.15 0.15 {}
B 5 137.5 267.5 142.5 272.5 {name=CMP_LO0 dir=out}
L 4 120 270 140 270 {}
T {CMP_LO0} 116 262 0 1 0.15 0.15 {}
B 5 137.5 287.5 142.5 292.5 {name=CMP_LO1 dir=out}
L 4 120 290 140 290 {}
T {CMP_LO1} 116 282 0 1 0.15 0.15 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=DVDD dir=inout}
L 4 0 -380 0 -360 {}
T {DVDD} 3 -358 0 0 0.15 0.15 {}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
L 4 0 380 0 360 {}
T {VSS} 3 346 0 0 0.15 0.15 {}
T {@symname} -115 -400 0 0 0.2 0.2 {}
T {@name} -115 385 0 0 0.2 0.2 {}
