* switch on-resistance of each MDAC switch type

.param probe=1m

VDD avdd 0 {vdd}
VSS vss 0 0

* STATIC SWITCHES
* Each switch carries 1 mV from a swept source, so R = 1 mV / I.
VSIG sig 0 0.6
ESIG sigm 0 sig 0 1
VOFF sigm sigb {probe}

Xtg sig btg on onb avdd vss tgate
Vtg btg sigb 0
XMtop sig on btop vss sg13_lv_nmos w=16u l=0.13u
Vtop btop sigb 0
XMrefn sig on brefn vss sg13_lv_nmos w=12u l=0.13u
Vrefn brefn sigb 0
XMrefp sig onb brefp avdd sg13_lv_pmos w=30u l=0.13u
Vrefp brefp sigb 0

VON on 0 {vdd}
VONB onb 0 0

* BOOTSTRAPPED SWITCH
* The bootstrap cap is charged with CK low, then A ramps over its range with CK high.
VCK ckv 0 pulse(0 {vdd} 20n 0.5n 0.5n 1u 2u)
RCK ckv ck 50
VA av 0 pwl(0 0.3 40n 0.3 340n 0.9 400n 0.9)
RA av ain 1
Xbs ain bbs ck avdd avdd vss bootsw
EBS bbsm 0 ain 0 1
VBS bbs bbsx 0
VBSO bbsm bbsx {probe}

* BOOTSTRAPPED SWITCH POWERED DOWN
* CK toggles twice and stays low; then the CHARGE rail falls to VSS as the supply gate opens.
* The switch has its own AVDD source so that its off current is read alone.
VDDOFF avdd_off 0 {vdd}
VCHG chg 0 pwl(0 {vdd} 300n {vdd} 400n 0)
RCHG chg charge_off 1k
VCKO ckov 0 pwl(0 0 20n 0 20.5n {vdd} 100n {vdd} 100.5n 0 140n 0 140.5n {vdd} 180n {vdd} 180.5n 0)
RCKO ckov ck_off 50
VAO aov 0 0.6
RAO aov a_off 50
Xoff a_off b_off ck_off charge_off avdd_off vss bootsw
CBO b_off 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4

* TOP PLATE AND REFERENCE SWITCHES
dc VSIG 0.2 0.4 0.01
let ron_top = 1e-3/abs(i(vtop))
let ron_top_max = vecmax(ron_top)
echo "ron_top_max_ohm = $&ron_top_max"
dc VSIG 0.29 0.39 0.01
let ron_refn = 1e-3/abs(i(vrefn))
let ron_refn_max = vecmax(ron_refn)
echo "ron_refn_max_ohm = $&ron_refn_max"
dc VSIG 0.81 0.91 0.01
let ron_refp = 1e-3/abs(i(vrefp))
let ron_refp_max = vecmax(ron_refp)
echo "ron_refp_max_ohm = $&ron_refp_max"
dc VSIG 0 1.14 0.01
let ron_tg = 1e-3/abs(i(vtg))
let ron_tg_max = vecmax(ron_tg)
echo "ron_tgate_max_ohm = $&ron_tg_max"

* BOOTSTRAPPED
tran 0.2n 400n
let ron_bs = 1e-3/abs(i(vbs))
meas tran ron_bootsw_max_ohm max ron_bs from=40n to=340n
meas tran ron_bootsw_min_ohm min ron_bs from=40n to=340n

* POWERED DOWN
tran 1n 3u
meas tran off_gate find v(xoff.gate) at=3u
meas tran off_top find v(xoff.top) at=3u
meas tran off_bottom find v(xoff.bot) at=3u
meas tran off_current avg i(VDDOFF) from=2u to=3u
let bootsw_off_gate_mv = off_gate*1e3
let bootsw_off_cap_mv = (off_top - off_bottom)*1e3
let bootsw_off_na = -off_current*1e9
echo "bootsw_off_gate_mv = $&bootsw_off_gate_mv"
echo "bootsw_off_cap_mv = $&bootsw_off_cap_mv"
echo "bootsw_off_na = $&bootsw_off_na"
.endc
.end
