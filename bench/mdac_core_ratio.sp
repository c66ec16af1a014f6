* each bank's (Cs + Cf) / Cf from the charge into the summing nodes

.param vcmi=0.3 tr=0.5n

VDD avdd 0 {vdd}
VSS vss 0 0

* LEVELS
* VREFP ramps by 0.2 V and the outputs by 0.5 V over 50 ns in each window, so the charge
* arrives as a smooth current that the integral resolves.
VREFP vrefp 0 pwl(0 0.86 160n 0.86 210n 0.66 560n 0.66 610n 0.86)
VREFN vrefn 0 0.34
VCM vcm 0 0.6
VINP inp 0 0.6
VINN inn 0 0.6
VCMI vcmi 0 {vcmi}

* Each summing node reaches a held op-amp input through its OPIN switch, so the charge
* into these sources is the charge that the bank's capacitors move.
VOPP opp 0 {vcmi}
VOPN opn 0 {vcmi}
VOUTP outpv 0 pwl(0 0.35 260n 0.35 310n 0.85 660n 0.85 710n 0.35)
VOUTN outnv 0 pwl(0 0.35 260n 0.35 310n 0.85 660n 0.85 710n 0.35)
ROUTP outpv outp 50
ROUTN outnv outn 50

* CONTROLS
* Bank A is measured from 50 to 350 ns, its Cs bottom plates on VREFP and bank B's top
* plates on VCMI. Bank B is measured from 450 to 750 ns the other way round.
.param h={vdd}
VATOP a_top 0 pwl(0 0 360n 0 {360n+tr} {h})
VAOPIN a_opin 0 pwl(0 {h} 365n {h} {365n+tr} 0)
VBTOP b_top 0 pwl(0 {h} 365n {h} {365n+tr} 0)
VBOPIN b_opin 0 pwl(0 0 370n 0 {370n+tr} {h})
VACFO a_cfo 0 pwl(0 0 20n 0 {20n+tr} {h} 375n {h} {375n+tr} 0)
VBCFO b_cfo 0 pwl(0 0 390n 0 {390n+tr} {h})
VADPB a_dpb 0 pwl(0 0 380n 0 {380n+tr} {h})
VADNB a_dnb 0 pwl(0 0 380n 0 {380n+tr} {h})
VADN a_dn 0 pwl(0 0 382n 0 {382n+tr} {h})
VADP a_dp 0 pwl(0 0 382n 0 {382n+tr} {h})
VBDN b_dn 0 pwl(0 {h} 380n {h} {380n+tr} 0)
VBDP b_dp 0 pwl(0 {h} 380n {h} {380n+tr} 0)
VBDPB b_dpb 0 pwl(0 {h} 382n {h} {382n+tr} 0)
VBDNB b_dnb 0 pwl(0 {h} 382n {h} {382n+tr} 0)
VOFF off 0 0

Xcore inp inn vrefp vrefn vcm vcmi opp opn outp outn
+ a_top a_opin off off a_cfo a_dp a_dpb a_dn a_dnb off
+ b_top b_opin off b_cfo b_dp b_dpb b_dn b_dnb off off
+ avdd avdd vss mdac_core

.control
set num_threads=1
option method=gear reltol=1e-5
tran 0.1n 760n

* CHARGE PER STEP
* A quiet window of the same length before each pair of steps gives the leakage into the
* held inputs, about 0.7 nA at ff_hot, which is taken off each step's charge.
meas tran leak_ap integ i(vopn) from=50n to=150n
meas tran leak_an integ i(vopp) from=50n to=150n
meas tran leak_bp integ i(vopn) from=450n to=550n
meas tran leak_bn integ i(vopp) from=450n to=550n
meas tran step_s_ap integ i(vopn) from=150n to=250n
meas tran step_f_ap integ i(vopn) from=250n to=350n
meas tran step_s_an integ i(vopp) from=150n to=250n
meas tran step_f_an integ i(vopp) from=250n to=350n
meas tran step_s_bp integ i(vopn) from=550n to=650n
meas tran step_f_bp integ i(vopn) from=650n to=750n
meas tran step_s_bn integ i(vopp) from=550n to=650n
meas tran step_f_bn integ i(vopp) from=650n to=750n
let qs_ap = step_s_ap - leak_ap
let qf_ap = step_f_ap - leak_ap
let qs_an = step_s_an - leak_an
let qf_an = step_f_an - leak_an
let qs_bp = step_s_bp - leak_bp
let qf_bp = step_f_bp - leak_bp
let qs_bn = step_s_bn - leak_bn
let qf_bn = step_f_bn - leak_bn

* RATIOS
* Each capacitance is its charge over its own step, and each step changes sign in bank B.
let cs_a = (qs_ap + qs_an) / -0.2
let cf_a = (qf_ap + qf_an) / 0.5
let cs_b = (qs_bp + qs_bn) / 0.2
let cf_b = (qf_bp + qf_bn) / -0.5
let ratio_a = (cs_a + cf_a) / cf_a
let ratio_b = (cs_b + cf_b) / cf_b
let cs_a_ff = cs_a * 0.5e15
let cf_a_ff = cf_a * 0.5e15
let cs_b_ff = cs_b * 0.5e15
let cf_b_ff = cf_b * 0.5e15
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "cs_a_ff = $&cs_a_ff"
echo "cf_a_ff = $&cf_a_ff"
echo "cs_b_ff = $&cs_b_ff"
echo "cf_b_ff = $&cf_b_ff"
.endc

.end
