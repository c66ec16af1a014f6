* kayshape_ana: every analog block and the switch drivers

.subckt kayshape_ana AVDD DVDD VSS INP INN VREFP VREFN VCM CLK EN
+ ROLE0 ROLE1 ROLE2 ROLE3 ROLE4 ROLE5 ROLE6 ROLE7 ROLE8 ROLE9 ROLE10 ROLE11 ROLE12
+ ROLE13 ROLE14 ROLE15 ROLE16 ROLE17 ROLE18 ROLE19 ROLE20 ROLE21 ROLE22 ROLE23 ROLE24 ROLE25
+ CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DS_BIT

* BIAS
xbias EN IB_OPA IB_DSM VCMI AVDD VSS bias_beta

* PHASES AND SWITCH DRIVERS
xphase CLK EN PH PL PHE PLE STBH STBL LSTB DVDD VSS phasegen
xdrive ROLE0 ROLE1 ROLE2 ROLE3 ROLE4 ROLE5 ROLE6 ROLE7 ROLE8 ROLE9 ROLE10 ROLE11 ROLE12
+ ROLE13 ROLE14 ROLE15 ROLE16 ROLE17 ROLE18 ROLE19 ROLE20 ROLE21 ROLE22 ROLE23 ROLE24 ROLE25
+ PH PL PHE PLE STBH STBL HI LO
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ SUB_IN SUB_RES STB HS0 HS1 HG0 HG1 INT_RST
+ CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DVDD VSS swdrv

* MDAC
xmdac INP INN VREFP VREFN VCM VCMI IB_OPA EN PH PL OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD AVDD VSS mdac

* COMPARATOR PAIR
xsub INP INN OUTP OUTN VREFP VREFN SUB_IN SUB_RES STB EN HI LO AVDD VSS subadc

* RESIDUE LOOP
xloop OUTP OUTN VREFP VCM IB_DSM EN HS0 HS1 HG0 HG1 INT_RST LSTB DS_BIT AVDD VSS dsm

.ends kayshape_ana
