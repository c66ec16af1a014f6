.subckt mdac INP INN VREFP VREFN VCM VCMI IB_OPA EN PH PL OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_GATED AVDD VSS

* OP-AMP AND CMFB
Xamp OPP OPN OUTP OUTN CMFB IB_OPA EN AVDD VSS opamp_fc
Xcmfb OUTP OUTN VCM IB_OPA CMFB PH PL EN AVDD VSS cmfb_sc

* SWITCHED-CAPACITOR ARRAY
Xcore INP INN VREFP VREFN VCM VCMI OPP OPN OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_GATED AVDD VSS mdac_core
.ends
