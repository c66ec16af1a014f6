* MDAC op-amp loop gain in the amplify phase, Middlebrook double injection

.param boost={0.9*vdd}
.param dmv=0 dmi=0 cmv=0 cmi=0

VDD avdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
VON on 0 {vdd}
VCMS vcms 0 0.6
RCM vcms vcm 50
VCMIS vcmis 0 0.3
RCMI vcmis vcmi 1k
XCCMI vcmi vss cap_cmim w=36e-6 l=36e-6 m=1
VBOOST gboost 0 {0.6+boost}

* P1: bank B samples the residue (0.8 pF per side); P6 and P7: hold capacitor 0.6 pF per side
Xp1 avdd vss en on gboost vcm vcmi loopcfg sample=1 hold=0
Xp6 avdd vss en on gboost vcm vcmi loopcfg sample=0 hold=1

* Open loop at three output levels: VOD = 0 and +-0.25 V per output
VDDA avdda 0 {vdd}
Xa0n avdda vss en vcmi openloop vt=-0.5
Xa0z avdda vss en vcmi openloop vt=0
Xa0p avdda vss en vcmi openloop vt=0.5

* The operating point needs a start near the reset levels, else Newton ends without a solution.
.nodeset v(xp1.inp)=0.3 v(xp1.inn)=0.3 v(xp6.inp)=0.3 v(xp6.inn)=0.3 v(xp1.cmfb)=0.36 v(xp6.cmfb)=0.36
+ v(xa0n.inp)=0.3 v(xa0n.inn)=0.3 v(xa0z.inp)=0.3 v(xa0z.inn)=0.3 v(xa0p.inp)=0.3 v(xa0p.inn)=0.3
+ v(xa0n.cmfb)=0.36 v(xa0z.cmfb)=0.36 v(xa0p.cmfb)=0.36

* OP-AMP IN THE AMPLIFY CONFIGURATION
.subckt loopcfg avdd vss en on gboost vcm vcmi sample=1 hold=0
IIB ib vss 10u
Xamp inp inn outp outn cmfb ib en avdd vss opamp_fc

* probes at both outputs and at the CMFB pin
VSAP outp ap 0
VSAN outn an 0
VIP ap bp dc 0 ac {dmv}
VIN an bn dc 0 ac {-dmv}
IIP vss ap dc 0 ac {dmi}
IIN vss an dc 0 ac {-dmi}
VSAC cmfba cmfbx 0
VIC cmfbx cmfb dc 0 ac {cmv}
IIC vss cmfbx dc 0 ac {cmi}

* amplifying bank, DAC at VCM
XMTP inn on tpp vss sg13_lv_nmos w=16u l=0.13u
XMTN inp on tpn vss sg13_lv_nmos w=16u l=0.13u
XCFP tpp bfp cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFN tpn bfn cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCSP tpp bsp cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCSN tpn bsn cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMFP bp gboost bfp vss sg13_lv_nmos w=12u l=0.13u
XMFN bn gboost bfn vss sg13_lv_nmos w=12u l=0.13u
XMSP vcm gboost bsp vss sg13_lv_nmos w=12u l=0.13u
XMSN vcm gboost bsn vss sg13_lv_nmos w=12u l=0.13u
XPTP tpp vss cparasitic C=10f
XPTN tpn vss cparasitic C=10f

* sampling bank with its top plates at VCMI
XC1P t1p b1p cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC2P t1p b2p cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC1N t1n b1n cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC2N t1n b2n cap_cmim w=16.33e-6 l=16.33e-6 m=1
XM1P bp gsamp b1p vss sg13_lv_nmos w=12u l=0.13u m=1
XM2P bp gsamp b2p vss sg13_lv_nmos w=12u l=0.13u m=1
XM1N bn gsamp b1n vss sg13_lv_nmos w=12u l=0.13u m=1
XM2N bn gsamp b2n vss sg13_lv_nmos w=12u l=0.13u m=1
XMT1P t1p tsamp vcmi vss sg13_lv_nmos w=16u l=0.13u m=1
XMT1N t1n tsamp vcmi vss sg13_lv_nmos w=16u l=0.13u m=1
RS1P t1p vcmi 1e9
RS1N t1n vcmi 1e9
RB1P b1p vss 1e9
RB2P b2p vss 1e9
RB1N b1n vss 1e9
RB2N b2n vss 1e9
VGS gsamp 0 {sample*(0.6+boost)}
VTS tsamp 0 {sample*vdd}

* hold capacitor of dsm through its bootstrapped switch
XHP hp vss cap_cmim w=20e-6 l=20e-6 m=1
XHN hn vss cap_cmim w=20e-6 l=20e-6 m=1
XMHP bp ghold hp vss sg13_lv_nmos w=12u l=0.13u m=1
XMHN bn ghold hn vss sg13_lv_nmos w=12u l=0.13u m=1
RHP hp vss 1e9
RHN hn vss 1e9
VGH ghold 0 {hold*(0.6+boost)}

* comparator pair of subadc through its residue switch, preamps biased, StrongARMs in precharge
* The input switch and the park device are off and add their junctions.
XMRP bp gboost cmpp vss sg13_lv_nmos w=12u l=0.13u m=1
XMRN bn gboost cmpn vss sg13_lv_nmos w=12u l=0.13u m=1
XMIP vcm vss cmpp vss sg13_lv_nmos w=12u l=0.13u m=1
XMIN vcm vss cmpn vss sg13_lv_nmos w=12u l=0.13u m=1
XMKP cmpp avdd avdd avdd sg13_lv_pmos w=0.3u l=0.5u m=1
XMKN cmpn avdd avdd avdd sg13_lv_pmos w=0.3u l=0.5u m=1
XWCP cmpp vss cparasitic C=15f
XWCN cmpn vss cparasitic C=15f
Xphi cmpp cmpn tap5 tap3 prehp prehn avdd vss preamp
Xhi prehp prehn vss hi hib avdd vss strongarm_small
Xplo cmpn cmpp tap5 tap3 prelp preln avdd vss preamp
Xlo prelp preln vss lo lob avdd vss strongarm_small
VT5 tap5 0 0.665
VT3 tap3 0 0.535

* CMFB in its sense state: CC and one CS per output
XCC1 bp cmfba cap_cmim w=6e-6 l=6e-6 m=1
XCC2 bn cmfba cap_cmim w=6e-6 l=6e-6 m=1
XCS1 bp cmfba cap_cmim w=6e-6 l=6e-6 m=1
XCS2 bn cmfba cap_cmim w=6e-6 l=6e-6 m=1
XPO1 bp vss cparasitic C=20f
XPO2 bn vss cparasitic C=20f

* DC operating point only
* The inductors are open above a hertz. They give the floating input and CMFB nodes the DC level
* that the reset and the SC CMFB would give them.
ECM cmdc 0 vol='0.42 + 20*((v(bp)+v(bn))/2 - 0.6)'
LCM cmdc cmfba 1e12
EDP dcp 0 vol='0.3 - 0.5*(v(bp)-v(bn))'
EDN dcn 0 vol='0.3 + 0.5*(v(bp)-v(bn))'
LDP dcp inp 1e12
LDN dcn inn 1e12
.ends

* OP-AMP OPEN LOOP
* The inductors close the loop at DC only, so the output sits at VCM + vt/2 and VCM - vt/2.
.subckt openloop avdd vss en vcmi vt=0
IIB ib vss 10u
Xamp inp inn outp outn cmfb ib en avdd vss opamp_fc
EDP dcp 0 vol='v(vcmi) - 2*(v(outp)-v(outn)-vt)'
EDN dcn 0 vol='v(vcmi) + 2*(v(outp)-v(outn)-vt)'
LDP dcp inp 1e12
LDN dcn inn 1e12
CAP inp acp 1
CAN inn acn 1
VAP acp 0 dc 0 ac {0.5*dmv}
VAN acn 0 dc 0 ac {-0.5*dmv}
ECM cmdc 0 vol='0.42 + 20*((v(outp)+v(outn))/2 - 0.6)'
LCM cmdc cmfb 1e12
CCM cmfb vss 1
XCLP outp vss cap_cmim w=26e-6 l=26e-6 m=1
XCLN outn vss cap_cmim w=26e-6 l=26e-6 m=1
.ends

.control
set num_threads=1

* supply current of one op-amp with its bias at VOD = 0
op
let idd_a0 = -i(vdda)/3*1e6
echo "opamp_idd_ua = $&idd_a0"

* DM voltage and current injection, then CM
alterparam dmv=1
reset
ac dec 20 1k 10g
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 1k 10g
alterparam dmi=0
alterparam cmv=1
reset
ac dec 20 1k 10g
alterparam cmv=0
alterparam cmi=1
reset
ac dec 20 1k 10g

let tv_p1 = -(ac1.xp1.ap - ac1.xp1.an)/(ac1.xp1.bp - ac1.xp1.bn)
let ti_p1 = -(ac2.v.xp1.vsap#branch - ac2.v.xp1.vsan#branch)/(ac2.v.xp1.vip#branch - ac2.v.xp1.vin#branch)
let tdm_p1 = (tv_p1*ti_p1 - 1)/(tv_p1 + ti_p1 + 2)
let tcv_p1 = -ac3.xp1.cmfba/ac3.xp1.cmfb
let tci_p1 = -ac4.v.xp1.vsac#branch/ac4.v.xp1.vic#branch
let tcm_p1 = (tcv_p1*tci_p1 - 1)/(tcv_p1 + tci_p1 + 2)
let dmdb_p1 = db(tdm_p1)
let dmph_p1 = 180/pi*cph(tdm_p1)
let cmdb_p1 = db(tcm_p1)
let cmph_p1 = 180/pi*cph(tcm_p1)
meas ac ugf_p1 when dmdb_p1=0
meas ac dmph_u_p1 find dmph_p1 at=ugf_p1
meas ac cmugf_p1 when cmdb_p1=0
meas ac cmph_u_p1 find cmph_p1 at=cmugf_p1
let dcdb_p1 = dmdb_p1[0]
let pm_p1 = 180 + dmph_u_p1
let cpm_p1 = 180 + cmph_u_p1
let ugfm_p1 = ugf_p1/1e6
let cmugfm_p1 = cmugf_p1/1e6
echo "dm_pm_p1_deg = $&pm_p1"
echo "cm_pm_p1_deg = $&cpm_p1"
echo "ugf_p1_mhz = $&ugfm_p1"
echo "cm_ugf_p1_mhz = $&cmugfm_p1"
echo "loop_gain_p1_db = $&dcdb_p1"

let tv_p6 = -(ac1.xp6.ap - ac1.xp6.an)/(ac1.xp6.bp - ac1.xp6.bn)
let ti_p6 = -(ac2.v.xp6.vsap#branch - ac2.v.xp6.vsan#branch)/(ac2.v.xp6.vip#branch - ac2.v.xp6.vin#branch)
let tdm_p6 = (tv_p6*ti_p6 - 1)/(tv_p6 + ti_p6 + 2)
let tcv_p6 = -ac3.xp6.cmfba/ac3.xp6.cmfb
let tci_p6 = -ac4.v.xp6.vsac#branch/ac4.v.xp6.vic#branch
let tcm_p6 = (tcv_p6*tci_p6 - 1)/(tcv_p6 + tci_p6 + 2)
let dmdb_p6 = db(tdm_p6)
let dmph_p6 = 180/pi*cph(tdm_p6)
let cmdb_p6 = db(tcm_p6)
let cmph_p6 = 180/pi*cph(tcm_p6)
meas ac ugf_p6 when dmdb_p6=0
meas ac dmph_u_p6 find dmph_p6 at=ugf_p6
meas ac cmugf_p6 when cmdb_p6=0
meas ac cmph_u_p6 find cmph_p6 at=cmugf_p6
let dcdb_p6 = dmdb_p6[0]
let pm_p6 = 180 + dmph_u_p6
let cpm_p6 = 180 + cmph_u_p6
let ugfm_p6 = ugf_p6/1e6
let cmugfm_p6 = cmugf_p6/1e6
echo "dm_pm_p6_deg = $&pm_p6"
echo "cm_pm_p6_deg = $&cpm_p6"
echo "ugf_p6_mhz = $&ugfm_p6"
echo "cm_ugf_p6_mhz = $&cmugfm_p6"
echo "loop_gain_p6_db = $&dcdb_p6"

* P7 has the load of P6
let dm_pm = pm_p1
if pm_p6 < pm_p1
  let dm_pm = pm_p6
end
let cm_pm = cpm_p1
if cpm_p6 < cpm_p1
  let cm_pm = cpm_p6
end
let ugf_min = ugfm_p1
if ugfm_p6 < ugfm_p1
  let ugf_min = ugfm_p6
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
echo "ugf_mhz = $&ugf_min"
echo "loop_gain_db = $&dcdb_p1"

* open-loop DC gain, worst of the three output levels
let a0n = db(ac1.xa0n.outp - ac1.xa0n.outn)
let a0z = db(ac1.xa0z.outp - ac1.xa0z.outn)
let a0p = db(ac1.xa0p.outp - ac1.xa0p.outn)
let a0_mid = a0z[0]
let a0_min = a0z[0]
if a0n[0] < a0_min
  let a0_min = a0n[0]
end
if a0p[0] < a0_min
  let a0_min = a0p[0]
end
echo "a0_mid_db = $&a0_mid"
echo "a0_db = $&a0_min"

* FEEDBACK FACTOR
* The capacitive divider from the outputs back to the op-amp inputs at 1 MHz, where leakage at 85 C
* no longer shunts the summing nodes, and the DC loop gain over the open-loop gain for comparison.
let fbf_p1 = abs((ac1.xp1.inn - ac1.xp1.inp)/(ac1.xp1.bp - ac1.xp1.bn))
let fbf_p6 = abs((ac1.xp6.inn - ac1.xp6.inp)/(ac1.xp6.bp - ac1.xp6.bn))
meas ac beta_p1 find fbf_p1 at=1e6
meas ac beta_p6 find fbf_p6 at=1e6
let beta_min = beta_p1
if beta_p6 < beta_p1
  let beta_min = beta_p6
end
let beta_dc = 10^((dcdb_p1 - a0_mid)/20)
echo "feedback_p1 = $&beta_p1"
echo "feedback_p6 = $&beta_p6"
echo "feedback_factor = $&beta_min"
echo "feedback_dc = $&beta_dc"
.endc
.end
