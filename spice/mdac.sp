.subckt mdac INP INN VREFP VREFN VCM VCMI IB_OPA EN ENB PH PL OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_GATED AVDD VSS

* OP-AMP AND CMFB
* Both run from AVDD_GATED. The array keeps AVDD for the wells of its reference switches and
* takes AVDD_GATED only for the recharge of its bootstrapped switches.
Xamp OPP OPN OUTP OUTN CMFB IB_OPA EN AVDD_GATED VSS opamp_fc
Xcmfb OUTP OUTN VCM_CMFB IB_OPA CMFB PH PL EN AVDD_GATED VSS cmfb_sc

* CMFB REFERENCE SWITCH
* The CMFB's switches have their wells on AVDD_GATED, so VCM reaches them through this gate,
* which opens with EN low. Else VCM would feed the gated rail through their wells. The NMOS is
* minimum for the least leakage while off, and the CMFB's own switches set the resistance.
xvcm_n VCM EN VCM_CMFB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xvcm_p VCM_CMFB ENB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* SWITCHED-CAPACITOR ARRAY
Xcore INP INN VREFP VREFN VCM VCMI OPP OPN OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_GATED AVDD VSS mdac_core
.ends
