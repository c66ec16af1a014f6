.subckt mdac_core INP INN VREFP VREFN VCM VCMI OPP OPN OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_GATED AVDD VSS

* OP-AMP RESET
Xrst OUTP OUTN OA_RST AVDD_GATED AVDD VSS bootsw
XMRP OPP OA_RST VCMI VSS sg13_lv_nmos w=4u l=0.13u
XMRN OPN OA_RST VCMI VSS sg13_lv_nmos w=4u l=0.13u

* BANK A
* The top plate of the P side goes to the inverting input OPN.
XCSAP TAP SAP cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFAP TAP FAP cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMTAP TAP A_TOP VCMI VSS sg13_lv_nmos w=16u l=0.13u
XMOAP TAP A_OPIN OPN VSS sg13_lv_nmos w=16u l=0.13u
XISAP INP SAP A_IN AVDD_GATED AVDD VSS bootsw
XIFAP INP FAP A_IN AVDD_GATED AVDD VSS bootsw
XOSAP OUTP SAP A_CSO AVDD_GATED AVDD VSS bootsw
XOFAP OUTP FAP A_CFO AVDD_GATED AVDD VSS bootsw
XDPAP SAP A_DPB VREFP AVDD sg13_lv_pmos w=30u l=0.13u
XDNAP SAP A_DN VREFN VSS sg13_lv_nmos w=12u l=0.13u
XDZAP VCM SAP A_DZ AVDD_GATED AVDD VSS bootsw
XPTAP TAP VSS cparasitic C=10f
XPSAP SAP VSS cparasitic C=5f
XPFAP FAP VSS cparasitic C=5f
XCSAN TAN SAN cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFAN TAN FAN cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMTAN TAN A_TOP VCMI VSS sg13_lv_nmos w=16u l=0.13u
XMOAN TAN A_OPIN OPP VSS sg13_lv_nmos w=16u l=0.13u
XISAN INN SAN A_IN AVDD_GATED AVDD VSS bootsw
XIFAN INN FAN A_IN AVDD_GATED AVDD VSS bootsw
XOSAN OUTN SAN A_CSO AVDD_GATED AVDD VSS bootsw
XOFAN OUTN FAN A_CFO AVDD_GATED AVDD VSS bootsw
XDPAN SAN A_DP VREFN VSS sg13_lv_nmos w=12u l=0.13u
XDNAN SAN A_DNB VREFP AVDD sg13_lv_pmos w=30u l=0.13u
XDZAN VCM SAN A_DZ AVDD_GATED AVDD VSS bootsw
XPTAN TAN VSS cparasitic C=10f
XPSAN SAN VSS cparasitic C=5f
XPFAN FAN VSS cparasitic C=5f

* BANK B
XCSBP TBP SBP cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFBP TBP FBP cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMTBP TBP B_TOP VCMI VSS sg13_lv_nmos w=16u l=0.13u
XMOBP TBP B_OPIN OPN VSS sg13_lv_nmos w=16u l=0.13u
XOSBP OUTP SBP B_CSO AVDD_GATED AVDD VSS bootsw
XOFBP OUTP FBP B_CFO AVDD_GATED AVDD VSS bootsw
XDPBP SBP B_DPB VREFP AVDD sg13_lv_pmos w=30u l=0.13u
XDNBP SBP B_DN VREFN VSS sg13_lv_nmos w=12u l=0.13u
XDZBP VCM SBP B_DZ AVDD_GATED AVDD VSS bootsw
XPTBP TBP VSS cparasitic C=10f
XPSBP SBP VSS cparasitic C=5f
XPFBP FBP VSS cparasitic C=5f
XCSBN TBN SBN cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFBN TBN FBN cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMTBN TBN B_TOP VCMI VSS sg13_lv_nmos w=16u l=0.13u
XMOBN TBN B_OPIN OPP VSS sg13_lv_nmos w=16u l=0.13u
XOSBN OUTN SBN B_CSO AVDD_GATED AVDD VSS bootsw
XOFBN OUTN FBN B_CFO AVDD_GATED AVDD VSS bootsw
XDPBN SBN B_DP VREFN VSS sg13_lv_nmos w=12u l=0.13u
XDNBN SBN B_DNB VREFP AVDD sg13_lv_pmos w=30u l=0.13u
XDZBN VCM SBN B_DZ AVDD_GATED AVDD VSS bootsw
XPTBN TBN VSS cparasitic C=10f
XPSBN SBN VSS cparasitic C=5f
XPFBN FBN VSS cparasitic C=5f

* WIRING
XPOP OPP VSS cparasitic C=10f
XPON OPN VSS cparasitic C=10f
XPQP OUTP VSS cparasitic C=20f
XPQN OUTN VSS cparasitic C=20f
.ends
