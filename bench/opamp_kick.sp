* MDAC op-amp recovery from an output kick and from a DAC step in the amplify phase

.param boost={0.9*vdd}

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
IIB ib vss 10u
Xamp inp inn bp bn cmfb ib en avdd vss opamp_fc

* OUTPUT KICK
* 0.13 pC differential, +-65 fC per output in 1 ns, the charge that an unparked Cs bottom plate
* at a DAC level brings to the output when its bank next samples.
IKP vss bp pwl(0 0 20n 0 20.5n 65u 21n 65u 21.5n 0)
IKN bn vss pwl(0 0 20n 0 20.5n 65u 21n 65u 21.5n 0)

* DAC STEP
* The Cs bottom plates step from VCM to VREFP and VREFN, the largest step of an amplify phase.
VDSP dsp 0 pwl(0 0.6 120n 0.6 120.5n 0.86)
VDSN dsn 0 pwl(0 0.6 120n 0.6 120.5n 0.34)
RDSP dsp dacp 50
RDSN dsn dacn 50

* AMPLIFYING BANK
XMTP inn on tpp vss sg13_lv_nmos w=16u l=0.13u
XMTN inp on tpn vss sg13_lv_nmos w=16u l=0.13u
XCFP tpp bfp cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCFN tpn bfn cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCSP tpp bsp cap_cmim w=16.33e-6 l=16.33e-6 m=1
XCSN tpn bsn cap_cmim w=16.33e-6 l=16.33e-6 m=1
XMFP bp gboost bfp vss sg13_lv_nmos w=12u l=0.13u
XMFN bn gboost bfn vss sg13_lv_nmos w=12u l=0.13u
XMSP dacp gboost bsp vss sg13_lv_nmos w=12u l=0.13u
XMSN dacn gboost bsn vss sg13_lv_nmos w=12u l=0.13u
XPTP tpp vss cparasitic C=10f
XPTN tpn vss cparasitic C=10f

* SAMPLING BANK
XC1P t1p b1p cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC2P t1p b2p cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC1N t1n b1n cap_cmim w=16.33e-6 l=16.33e-6 m=1
XC2N t1n b2n cap_cmim w=16.33e-6 l=16.33e-6 m=1
XM1P bp gboost b1p vss sg13_lv_nmos w=12u l=0.13u m=1
XM2P bp gboost b2p vss sg13_lv_nmos w=12u l=0.13u m=1
XM1N bn gboost b1n vss sg13_lv_nmos w=12u l=0.13u m=1
XM2N bn gboost b2n vss sg13_lv_nmos w=12u l=0.13u m=1
XMT1P t1p avdd vcmi vss sg13_lv_nmos w=16u l=0.13u m=1
XMT1N t1n avdd vcmi vss sg13_lv_nmos w=16u l=0.13u m=1

* COMPARATOR PAIR THROUGH ITS RESIDUE SWITCH, PREAMPS BIASED, STRONGARMS IN PRECHARGE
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

* CMFB IN ITS SENSE STATE
XCC1 bp cmfb cap_cmim w=6e-6 l=6e-6 m=1
XCC2 bn cmfb cap_cmim w=6e-6 l=6e-6 m=1
XCS1 bp cmfb cap_cmim w=6e-6 l=6e-6 m=1
XCS2 bn cmfb cap_cmim w=6e-6 l=6e-6 m=1
XPO1 bp vss cparasitic C=20f
XPO2 bn vss cparasitic C=20f

* DC OPERATING POINT
* The 1 Gohm paths give the floating input and CMFB nodes the DC level that the reset and the SC
* CMFB would give them, and carry under 1 fC within the run.
ECM cmdc 0 vol='0.42 + 20*((v(bp)+v(bn))/2 - 0.6)'
RCMDC cmdc cmfb 1e9
EDP dcp 0 vol='0.3 - 0.5*(v(bp)-v(bn))'
EDN dcn 0 vol='0.3 + 0.5*(v(bp)-v(bn))'
RDP dcp inp 1e9
RDN dcn inn 1e9

.control
set num_threads=1
option method=gear reltol=1e-5
save v(bp) v(bn)
tran 20p 220n

* KICK
* Settling error 21 ns after the kick, the window of an amplify phase, against the level before it.
let vod = v(bp) - v(bn)
meas tran kick_base find vod at=19.5n
meas tran kick_end find vod at=41n
meas tran kick_peak max vod from=20n to=41n
let kick_err = abs(kick_end - kick_base)*1e6
let kick_peak_mv = (kick_peak - kick_base)*1e3
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_err_uv = $&kick_err"

* DAC STEP
* Slew of one output at its fastest, and the settling error of the residue 21 ns into the step
* against its level 95 ns later.
let slope = abs(deriv(v(bp)))
meas tran slew_max max slope from=120n to=130n
let slew = slew_max/1e6
echo "slew_v_per_us = $&slew"
meas tran step_end find vod at=141n
meas tran step_final find vod at=219n
meas tran step_start find vod at=119.5n
let step_err = abs(step_end - step_final)*1e6
let step_mv = (step_final - step_start)*1e3
echo "step_mv = $&step_mv"
echo "step_err_uv = $&step_err"
.endc
.end
