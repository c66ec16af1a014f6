* MDAC residue gain of banks A and B, with the digits that the comparator pair decides

VDD avdd 0 {vdd}
VSS vss 0 0

* REFERENCES AND BIAS
VRP vrp 0 0.86
RRP vrp vrefp 50
VRN vrn 0 0.34
RRN vrn vrefn 50
VCMS vcms 0 0.6
RCM vcms vcm 50
VEN ven 0 pwl(0 0 1n {vdd})
REN ven en 50
Venb enb 0 0
Xbias en ib_opa ib_dsm vcmi avdd vss bias_beta
* The loop's bias pin is loaded as gm_deg loads it, with a PMOS diode.
XMDSM ib_dsm ib_dsm avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1

* INPUT
* One input a frame, changed early in the P7 before it is sampled. With the reference of about
* 0.515 V that the ladder leaves behind the 50 ohm sources, +-0.3702 V gives bank A first
* residues of +-0.225 V, which carry no offset from an earlier cycle. +-0.4426 V gives +-0.37 V
* and then +-0.225 V in bank B, off by twice the op-amp's offset, and then bank A residues near
* zero after previous digits of both signs. Every decision up to there lies more than 0.2 V from
* a threshold. The later cycles follow whatever digits the comparators take, which the record
* follows. The first frame repeats the last input.
VINP vinp 0 pwl(0n 0.78510 477n 0.78510 477.5n 0.82130 677n 0.82130 677.5n 0.41490 877n 0.41490 877.5n 0.37870 1077n 0.37870 1077.5n 0.78510)
RINP vinp inp 50
VINN vinn 0 pwl(0n 0.41490 477n 0.41490 477.5n 0.37870 677n 0.37870 677.5n 0.78510 877n 0.78510 877.5n 0.82130 1077n 0.82130 1077.5n 0.41490)
RINN vinn inn 50

* SWITCH CONTROLS
* Each control comes from a 50 ohm source with 0.5 ns edges, in the order that swdrv makes them.
* The first 300 ns hold every bank in reset while the bias and the CMFB settle, then each 200 ns
* frame repeats from 300 ns. TOP and OPIN follow the early phase, which falls 0.5 ns before the
* main one. The DAC closes 2 ns into its phase and opens 0.3 ns after it. A bank that samples the
* output first parks its Cs bottom plates at VCM for about 1 ns and closes their output switch
* 0.3 ns later. The op-amp is reset in P0 while bank A samples the input.
VA_TOP a_top_s 0 pwl(0n 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 500n 0) r=300n
RA_TOP a_top_s a_top 50
VA_OPIN a_opin_s 0 pwl(0n 0 300n 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 500n 0) r=300n
RA_OPIN a_opin_s a_opin 50
VA_IN a_in_s 0 pwl(0n 0 300n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 500n 0) r=300n
RA_IN a_in_s a_in 50
VA_CSO a_cso_s 0 pwl(0n 0 300n 0 351.8n 0 352.3n {vdd} 374n {vdd} 374.5n 0 401.8n 0 402.3n {vdd} 424n {vdd} 424.5n 0 500n 0) r=300n
RA_CSO a_cso_s a_cso 50
VA_CFO a_cfo_s 0 pwl(0n 0 300n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 500n 0) r=300n
RA_CFO a_cfo_s a_cfo 50
VB_TOP b_top_s 0 pwl(0n 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 500n 0) r=300n
RB_TOP b_top_s b_top 50
VB_OPIN b_opin_s 0 pwl(0n 0 300n 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 500n 0) r=300n
RB_OPIN b_opin_s b_opin 50
VB_CSO b_cso_s 0 pwl(0n 0 300n 0 326.8n 0 327.3n {vdd} 349n {vdd} 349.5n 0 376.8n 0 377.3n {vdd} 399n {vdd} 399.5n 0 426.8n 0 427.3n {vdd} 449n {vdd} 449.5n 0 500n 0) r=300n
RB_CSO b_cso_s b_cso 50
VB_CFO b_cfo_s 0 pwl(0n 0 300n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500n 0) r=300n
RB_CFO b_cfo_s b_cfo 50
VOA_RST oa_rst_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 500n 0) r=300n
ROA_RST oa_rst_s oa_rst 50
VHS0 hs0_s 0 pwl(0n 0 300n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500n 0) r=300n
RHS0 hs0_s hs0 50
VSUB_IN sub_in_s 0 pwl(0n 0 300n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 500n 0) r=300n
RSUB_IN sub_in_s sub_in 50
VSUB_RES sub_res_s 0 pwl(0n 0 300n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 500n 0) r=300n
RSUB_RES sub_res_s sub_res 50
VSTB stb_s 0 pwl(0n 0 300n 0 323.5n 0 324n {vdd} 337n {vdd} 337.5n 0 348.5n 0 349n {vdd} 362n {vdd} 362.5n 0 373.5n 0 374n {vdd} 387n {vdd} 387.5n 0 398.5n 0 399n {vdd} 412n {vdd} 412.5n 0 423.5n 0 424n {vdd} 437n {vdd} 437.5n 0 448.5n 0 449n {vdd} 462n {vdd} 462.5n 0 500n 0) r=300n
RSTB stb_s stb 50
VPH ph_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 300n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 500n 0) r=300n
RPH ph_s ph 50
VPL pl_s 0 pwl(0n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500n 0) r=300n
RPL pl_s pl 50

* DIGITS
* As in swdrv, each decision of the comparator pair is latched 1.5 ns into the next phase and
* steers the amplifying bank's DAC switches for that phase, so every sample meets the digits
* that its own offsets lead to. Windows at 0/1 V: WA and WB are the banks' DAC windows, FA and
* FB the parts of DZ that do not depend on a digit (the reset phases and the 1 ns parks).
* Every gate and bridge delay is 10 ps. The windows lead the switch edges that they make by
* 0.3 ns, the bridge's threshold on a 0.5 ns ramp, so that the DAC closes 2 ns into its phase
* and opens at 24.3 ns, the park runs from 0.5 to 1.3 ns and ends as the Cs output switch
* closes at 1.8 ns.
VWA wa 0 pwl(0n 0 300n 0 326.7n 0 327.2n 1 349n 1 349.5n 0 376.7n 0 377.2n 1 399n 1 399.5n 0 426.7n 0 427.2n 1 449n 1 449.5n 0 500n 0) r=300n
VWB wb 0 pwl(0n 0 300n 0 351.7n 0 352.2n 1 374n 1 374.5n 0 401.7n 0 402.2n 1 424n 1 424.5n 0 451.7n 0 452.2n 1 474n 1 474.5n 0 476.7n 0 477.2n 1 499n 1 499.5n 0 500n 0) r=300n
VFA fa 0 pwl(0n 0 0.2n 0 0.7n 1 23.7n 1 24.2n 0 25.2n 0 25.7n 1 48.7n 1 49.2n 0 50.2n 0 50.7n 1 73.7n 1 74.2n 0 75.2n 0 75.7n 1 98.7n 1 99.2n 0 100.2n 0 100.7n 1 123.7n 1 124.2n 0 125.2n 0 125.7n 1 148.7n 1 149.2n 0 150.2n 0 150.7n 1 173.7n 1 174.2n 0 175.2n 0 175.7n 1 198.7n 1 199.2n 0 200.2n 0 200.7n 1 223.7n 1 224.2n 0 225.2n 0 225.7n 1 248.7n 1 249.2n 0 250.2n 0 250.7n 1 273.7n 1 274.2n 0 275.2n 0 275.7n 1 298.7n 1 299.2n 0 300n 0 350.2n 0 350.7n 1 351n 1 351.5n 0 400.2n 0 400.7n 1 401n 1 401.5n 0 450.2n 0 450.7n 1 473.7n 1 474.2n 0 475.2n 0 475.7n 1 498.7n 1 499.2n 0 500n 0) r=300n
VFB fb 0 pwl(0n 0 0.2n 0 0.7n 1 23.7n 1 24.2n 0 25.2n 0 25.7n 1 48.7n 1 49.2n 0 50.2n 0 50.7n 1 73.7n 1 74.2n 0 75.2n 0 75.7n 1 98.7n 1 99.2n 0 100.2n 0 100.7n 1 123.7n 1 124.2n 0 125.2n 0 125.7n 1 148.7n 1 149.2n 0 150.2n 0 150.7n 1 173.7n 1 174.2n 0 175.2n 0 175.7n 1 198.7n 1 199.2n 0 200.2n 0 200.7n 1 223.7n 1 224.2n 0 225.2n 0 225.7n 1 248.7n 1 249.2n 0 250.2n 0 250.7n 1 273.7n 1 274.2n 0 275.2n 0 275.7n 1 298.7n 1 299.2n 0 300n 0 300.2n 0 300.7n 1 323.7n 1 324.2n 0 325.2n 0 325.7n 1 326n 1 326.5n 0 375.2n 0 375.7n 1 376n 1 376.5n 0 425.2n 0 425.7n 1 426n 1 426.5n 0 500n 0) r=300n
VCAP cap 0 pwl(0n 0 300n 0 326.5n 0 326.6n 1 331.5n 1 331.6n 0 351.5n 0 351.6n 1 356.5n 1 356.6n 0 376.5n 0 376.6n 1 381.5n 1 381.6n 0 401.5n 0 401.6n 1 406.5n 1 406.6n 0 426.5n 0 426.6n 1 431.5n 1 431.6n 0 451.5n 0 451.6n 1 456.5n 1 456.6n 0 476.5n 0 476.6n 1 481.5n 1 481.6n 0 500n 0) r=300n
.model to_logic adc_bridge(in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p)
.model from_comparator adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model to_switch dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model gate_nor d_nor(rise_delay=10p fall_delay=10p)
.model gate_inv d_inverter(rise_delay=10p fall_delay=10p)
a_windows [wa wb fa fb cap] [d_wa d_wb d_fa d_fb d_cap] to_logic
a_decisions [hi lo] [d_hi d_lo] from_comparator
a_hold_hi d_hi d_cap NULL NULL q_hi q_hi_b flop
a_hold_lo d_lo d_cap NULL NULL q_lo q_lo_b flop
a_plus [q_hi q_lo_b] plus gate_and
a_minus [q_lo q_hi_b] minus gate_and
a_zero [plus minus] zero gate_nor
a_adp [d_wa plus] adp gate_and
a_adn [d_wa minus] adn gate_and
a_azero [d_wa zero] azero gate_and
a_adz [azero d_fa] adz gate_or
a_bdp [d_wb plus] bdp gate_and
a_bdn [d_wb minus] bdn gate_and
a_bzero [d_wb zero] bzero gate_and
a_bdz [bzero d_fb] bdz gate_or
a_adpb adp adpb gate_inv
a_adnb adn adnb gate_inv
a_bdpb bdp bdpb gate_inv
a_bdnb bdn bdnb gate_inv
a_switch [adp adpb adn adnb adz bdp bdpb bdn bdnb bdz]
+ [a_dp_s a_dpb_s a_dn_s a_dnb_s a_dz_s b_dp_s b_dpb_s b_dn_s b_dnb_s b_dz_s] to_switch
RA_DP a_dp_s a_dp 50
RA_DPB a_dpb_s a_dpb 50
RA_DN a_dn_s a_dn 50
RA_DNB a_dnb_s a_dnb 50
RA_DZ a_dz_s a_dz 50
RB_DP b_dp_s b_dp 50
RB_DPB b_dpb_s b_dpb 50
RB_DN b_dn_s b_dn 50
RB_DNB b_dnb_s b_dnb 50
RB_DZ b_dz_s b_dz 50

* DEVICE UNDER TEST
Xdut inp inn vrefp vrefn vcm vcmi ib_opa en enb ph pl outp outn
+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz
+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst avdd_mdac avdd vss mdac

* The op-amp and CMFB take their supply through the converter's supply gate.
Xgate enb avdd avdd_mdac vss supply_gate fingers={fingers_mdac}

* NEXT STAGES
* comparator pair with its threshold ladder and input mux; its decisions set the digits
Xsub inp inn outp outn vrefp vrefn sub_in sub_res stb en enb hi lo avdd avdd vss subadc
* hold capacitors of the loop, H0 sampling in P6 and P7, H1 off
XHS0P outp h0p hs0 avdd avdd vss bootsw
XHS0N outn h0n hs0 avdd avdd vss bootsw
XHS1P outp h1p vss avdd avdd vss bootsw
XHS1N outn h1n vss avdd avdd vss bootsw
XH0P h0p vss cap_cmim w=20e-6 l=20e-6 m=1
XH0N h0n vss cap_cmim w=20e-6 l=20e-6 m=1
XH1P h1p vss cap_cmim w=20e-6 l=20e-6 m=1
XH1N h1n vss cap_cmim w=20e-6 l=20e-6 m=1

.include spice/mdac.sp
.include spice/mdac_core.sp
.include spice/subadc.sp
.include spice/kayshape_ana.sp

* The SC CMFB and the VCMI buffer of bias_beta settle over hundreds of nanoseconds, so their
* nodes start near their typical levels.
.ic v(xdut.cmfb)=0.36 v(vcmi)=0.3

.control
set num_threads=1
* 1 Tohm from every node to ground gives the switched-off plates a DC level. Without it the
* operating point failed at ss_cold in both gmin and source stepping.
option method=gear reltol=1e-3 rshunt=1e12
save v(inp) v(inn) v(outp) v(outn) v(vrefp) v(vrefn) v(a_dp) v(a_dn) v(b_dp) v(b_dn)
tran 0.1n 1275n

* A transient that stops early leaves every later measure at its last value, so no record is
* written and the post script fails.
let tend = time[length(time) - 1]
if tend lt 1274.9n
  echo "mdac_gain: the transient stopped at $&tend s"
  quit 1
end

* SAMPLES
* Frame f starts its P0 at 300 ns + f 200 ns. A value is read 0.5 ns before the early edge that
* ends its phase, where the next stage samples it: the input at the end of P0, residue k at the
* end of Pk. A bank's digit is read from its DAC switches in the middle of its amplify phase.
* Frame 0 is not recorded. At ss_cold its first residue came out 40 mV off, and at tt frames
* that began before 500 ns were off by up to 1 mV.
let vdiff = v(inp) - v(inn)
let rdiff = v(outp) - v(outn)
let rref = v(vrefp) - v(vrefn)
let frames = 5
let rows = 6*(frames - 1)
let rec_bank = vector(rows)
let rec_first = vector(rows)
let rec_vin = vector(rows)
let rec_vout = vector(rows)
let rec_digit = vector(rows)
let rec_vref = vector(rows)
let rec_prev = vector(rows)
let f = 1
while f < frames
  let t0 = 300n + 200n*f
  let tread = t0 + 23.5n
  meas tran s_in find vdiff at=$&tread
  let last = s_in
  let prev_digit = 0
  let k = 1
  while k <= 6
    let row = 6*(f - 1) + k - 1
    let bank = 1 - k + 2*floor(k/2)
    let tread = t0 + 25n*k + 23.5n
    let tmid = t0 + 25n*k + 12.5n
    meas tran s_out find rdiff at=$&tread
    meas tran s_ref find rref at=$&tread
    if bank eq 0
      meas tran s_dp find v(a_dp) at=$&tmid
      meas tran s_dn find v(a_dn) at=$&tmid
    else
      meas tran s_dp find v(b_dp) at=$&tmid
      meas tran s_dn find v(b_dn) at=$&tmid
    end
    let digit = (s_dp gt 0.55) - (s_dn gt 0.55)
    let rec_bank[row] = bank
    let rec_first[row] = 0
    if k eq 1
      let rec_first[row] = 1
    end
    let rec_vin[row] = last
    let rec_vout[row] = s_out
    let rec_digit[row] = digit
    let rec_vref[row] = s_ref
    let rec_prev[row] = prev_digit
    let last = s_out
    let prev_digit = digit
    let k = k + 1
  end
  let f = f + 1
end

* RECORD
* A new plot without a time scale, so that wrdata writes one row per sample. prev is the digit
* that the other bank applied in the phase before; the first residue of a frame has none.
setplot new
let bank = tran1.rec_bank
let first = tran1.rec_first
let vin = tran1.rec_vin
let vout = tran1.rec_vout
let digit = tran1.rec_digit
let vref = tran1.rec_vref
let prev = tran1.rec_prev
set wr_singlescale
set wr_vecnames
wrdata residue.txt bank first vin vout digit vref prev
.endc
.end
