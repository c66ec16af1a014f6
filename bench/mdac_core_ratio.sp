* each bank's (Cs + Cf) / Cf from the charge into the summing nodes

.param vcmi=0.3 tr=0.5n

VDD avdd 0 {vdd}
VSS vss 0 0

* LEVELS
* VREFP ramps by 0.2 V and the outputs by 0.5 V over 50 ns in each window, so the charge
* arrives as a smooth current that the integral resolves.
VREFP vrefp 0 pwl(0 0.86 150n 0.86 200n 0.66 600n 0.66 650n 0.86)
VREFN vrefn 0 0.34
VCM vcm 0 0.6
VINP inp 0 0.6
VINN inn 0 0.6
VCMI vcmi 0 {vcmi}

* Each summing node reaches a held op-amp input through its OPIN switch, so the charge
* into these sources is the charge that the bank's capacitors move.
VOPP opp 0 {vcmi}
VOPN opn 0 {vcmi}
VOUTP outpv 0 pwl(0 0.35 300n 0.35 350n 0.85 750n 0.85 800n 0.35)
VOUTN outnv 0 pwl(0 0.35 300n 0.35 350n 0.85 750n 0.85 800n 0.35)
ROUTP outpv outp 50
ROUTN outnv outn 50

* CONTROLS
* Bank A is measured from 140 to 440 ns, its Cs bottom plates on VREFP and bank B's top
* plates on VCMI. Bank B is measured from 590 to 890 ns the other way round.
.param h={vdd}
VATOP a_top 0 pwl(0 0 450n 0 {450n+tr} {h})
VAOPIN a_opin 0 pwl(0 {h} 455n {h} {455n+tr} 0)
VBTOP b_top 0 pwl(0 {h} 455n {h} {455n+tr} 0)
VBOPIN b_opin 0 pwl(0 0 460n 0 {460n+tr} {h})
VACFO a_cfo 0 pwl(0 0 20n 0 {20n+tr} {h} 465n {h} {465n+tr} 0)
VBCFO b_cfo 0 pwl(0 0 480n 0 {480n+tr} {h})
VADPB a_dpb 0 pwl(0 0 470n 0 {470n+tr} {h})
VADNB a_dnb 0 pwl(0 0 470n 0 {470n+tr} {h})
VADN a_dn 0 pwl(0 0 472n 0 {472n+tr} {h})
VADP a_dp 0 pwl(0 0 472n 0 {472n+tr} {h})
VBDN b_dn 0 pwl(0 {h} 470n {h} {470n+tr} 0)
VBDP b_dp 0 pwl(0 {h} 470n {h} {470n+tr} 0)
VBDPB b_dpb 0 pwl(0 {h} 472n {h} {472n+tr} 0)
VBDNB b_dnb 0 pwl(0 {h} 472n {h} {472n+tr} 0)
VOFF off 0 0

Xcore inp inn vrefp vrefn vcm vcmi opp opn outp outn
+ a_top a_opin off off a_cfo a_dp a_dpb a_dn a_dnb off
+ b_top b_opin off b_cfo b_dp b_dpb b_dn b_dnb off off
+ avdd avdd vss mdac_core

.control
set num_threads=1
option method=gear reltol=1e-5
tran 0.1n 900n

* CHARGE PER STEP
meas tran qs_ap integ i(vopn) from=140n to=290n
meas tran qf_ap integ i(vopn) from=290n to=440n
meas tran qs_an integ i(vopp) from=140n to=290n
meas tran qf_an integ i(vopp) from=290n to=440n
meas tran qs_bp integ i(vopn) from=590n to=740n
meas tran qf_bp integ i(vopn) from=740n to=890n
meas tran qs_bn integ i(vopp) from=590n to=740n
meas tran qf_bn integ i(vopp) from=740n to=890n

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
