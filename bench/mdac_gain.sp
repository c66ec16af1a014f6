* MDAC residue gain of banks A and B

VDD avdd 0 {vdd}
VSS vss 0 0

* REFERENCES AND BIAS
VRP vrp 0 0.86
RRP vrp vrefp 50
VRN vrn 0 0.34
RRN vrn vrefn 50
VCMS vcms 0 0.6
RCM vcms vcm 50
VCMIS vcmis 0 0.3
RCMI vcmis vcmi 1k
XCCMI vcmi vss cap_cmim w=36e-6 l=36e-6 m=1
* bias_beta stand-in: 10 uA sink with its mirror output resistance
IIB ib vss 10u
RIB ib vss 1meg
VEN ven 0 {vdd}
REN ven en 50

* INPUT
* Each level changes early in the low half before it is sampled. The levels put every residue of
* the fit inside +-0.20 V on both banks, so that offset and mismatch keep it in the fit's +-0.26 V,
* and two residues of each bank near +-0.45 V, where the converter's residues reach.
VINP vinp 0 pwl(0 0.60000 277n 0.60000 277.5n 0.62500 327n 0.62500 327.5n 0.57500 377n 0.57500 377.5n 0.65000 427n 0.65000 427.5n 0.55000 477n 0.55000 477.5n 0.69000 527n 0.69000 527.5n 0.51000 577n 0.51000 577.5n 0.71875 627n 0.71875 627.5n 0.48125)
RINP vinp inp 50
VINN vinn 0 pwl(0 0.60000 277n 0.60000 277.5n 0.57500 327n 0.57500 327.5n 0.62500 377n 0.62500 377.5n 0.55000 427n 0.55000 427.5n 0.65000 477n 0.65000 477.5n 0.51000 527n 0.51000 527.5n 0.69000 577n 0.69000 577.5n 0.48125 627n 0.48125 627.5n 0.71875)
RINN vinn inn 50

* SWITCH CONTROLS
* swdrv is not in this bench, so each control comes from a 50 ohm source with 0.5 ns edges.
* OPIN opens with the early phase, 0.5 ns before the main phase, and the DAC controls open 0.3 ns
* after the main phase, as swdrv makes them.
VPH ph_s 0 pwl(0 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0)
RPH ph_s ph 50
VPL pl_s 0 pwl(0 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0)
RPL pl_s pl 50
VA_TOP a_top_s 0 pwl(0 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 500.5n 0 501n {vdd} 523.5n {vdd} 524n 0 550.5n 0 551n {vdd} 573.5n {vdd} 574n 0 600.5n 0 601n {vdd} 623.5n {vdd} 624n 0 650.5n 0 651n {vdd} 673.5n {vdd} 674n 0 700.5n 0 701n {vdd} 723.5n {vdd} 724n 0)
RA_TOP a_top_s a_top 50
VA_OPIN a_opin_s 0 pwl(0 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 525.5n 0 526n {vdd} 548.5n {vdd} 549n 0 575.5n 0 576n {vdd} 598.5n {vdd} 599n 0 625.5n 0 626n {vdd} 648.5n {vdd} 649n 0 675.5n 0 676n {vdd} 698.5n {vdd} 699n 0)
RA_OPIN a_opin_s a_opin 50
VA_IN a_in_s 0 pwl(0 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0)
RA_IN a_in_s a_in 50
VA_CSO a_cso_s 0 pwl(0 0)
RA_CSO a_cso_s a_cso 50
VA_CFO a_cfo_s 0 pwl(0 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0)
RA_CFO a_cfo_s a_cfo 50
VA_DP a_dp_s 0 pwl(0 0 527.5n 0 528n {vdd} 549.3n {vdd} 549.8n 0)
RA_DP a_dp_s a_dp 50
VA_DPB a_dpb_s 0 pwl(0 {vdd} 527.5n {vdd} 528n 0 549.3n 0 549.8n {vdd})
RA_DPB a_dpb_s a_dpb 50
VA_DN a_dn_s 0 pwl(0 0 577.5n 0 578n {vdd} 599.3n {vdd} 599.8n 0)
RA_DN a_dn_s a_dn 50
VA_DNB a_dnb_s 0 pwl(0 {vdd} 577.5n {vdd} 578n 0 599.3n 0 599.8n {vdd})
RA_DNB a_dnb_s a_dnb 50
VA_DZ a_dz_s 0 pwl(0 0 327.5n 0 328n {vdd} 349.3n {vdd} 349.8n 0 377.5n 0 378n {vdd} 399.3n {vdd} 399.8n 0 427.5n 0 428n {vdd} 449.3n {vdd} 449.8n 0 477.5n 0 478n {vdd} 499.3n {vdd} 499.8n 0 627.5n 0 628n {vdd} 649.3n {vdd} 649.8n 0 677.5n 0 678n {vdd} 699.3n {vdd} 699.8n 0)
RA_DZ a_dz_s a_dz 50
VB_TOP b_top_s 0 pwl(0 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 525.5n 0 526n {vdd} 548.5n {vdd} 549n 0 575.5n 0 576n {vdd} 598.5n {vdd} 599n 0 625.5n 0 626n {vdd} 648.5n {vdd} 649n 0 675.5n 0 676n {vdd} 698.5n {vdd} 699n 0)
RB_TOP b_top_s b_top 50
VB_OPIN b_opin_s 0 pwl(0 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 500.5n 0 501n {vdd} 523.5n {vdd} 524n 0 550.5n 0 551n {vdd} 573.5n {vdd} 574n 0 600.5n 0 601n {vdd} 623.5n {vdd} 624n 0 650.5n 0 651n {vdd} 673.5n {vdd} 674n 0 700.5n 0 701n {vdd} 723.5n {vdd} 724n 0)
RB_OPIN b_opin_s b_opin 50
VB_CSO b_cso_s 0 pwl(0 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0)
RB_CSO b_cso_s b_cso 50
VB_CFO b_cfo_s 0 pwl(0 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0)
RB_CFO b_cfo_s b_cfo 50
VB_DP b_dp_s 0 pwl(0 0 452.5n 0 453n {vdd} 474.3n {vdd} 474.8n 0 602.5n 0 603n {vdd} 624.3n {vdd} 624.8n 0 652.5n 0 653n {vdd} 674.3n {vdd} 674.8n 0)
RB_DP b_dp_s b_dp 50
VB_DPB b_dpb_s 0 pwl(0 {vdd} 452.5n {vdd} 453n 0 474.3n 0 474.8n {vdd} 602.5n {vdd} 603n 0 624.3n 0 624.8n {vdd} 652.5n {vdd} 653n 0 674.3n 0 674.8n {vdd})
RB_DPB b_dpb_s b_dpb 50
VB_DN b_dn_s 0 pwl(0 0 502.5n 0 503n {vdd} 524.3n {vdd} 524.8n 0 552.5n 0 553n {vdd} 574.3n {vdd} 574.8n 0 702.5n 0 703n {vdd} 724.3n {vdd} 724.8n 0)
RB_DN b_dn_s b_dn 50
VB_DNB b_dnb_s 0 pwl(0 {vdd} 502.5n {vdd} 503n 0 524.3n 0 524.8n {vdd} 552.5n {vdd} 553n 0 574.3n 0 574.8n {vdd} 702.5n {vdd} 703n 0 724.3n 0 724.8n {vdd})
RB_DNB b_dnb_s b_dnb 50
VB_DZ b_dz_s 0 pwl(0 0 0.5n 0 1n {vdd} 24.3n {vdd} 24.8n 0 25.5n 0 26n {vdd} 49.3n {vdd} 49.8n 0 50.5n 0 51n {vdd} 74.3n {vdd} 74.8n 0 75.5n 0 76n {vdd} 99.3n {vdd} 99.8n 0 100.5n 0 101n {vdd} 124.3n {vdd} 124.8n 0 125.5n 0 126n {vdd} 149.3n {vdd} 149.8n 0 150.5n 0 151n {vdd} 174.3n {vdd} 174.8n 0 175.5n 0 176n {vdd} 199.3n {vdd} 199.8n 0 200.5n 0 201n {vdd} 224.3n {vdd} 224.8n 0 225.5n 0 226n {vdd} 249.3n {vdd} 249.8n 0 250.5n 0 251n {vdd} 274.3n {vdd} 274.8n 0 275.5n 0 276n {vdd} 299.3n {vdd} 299.8n 0 300.5n 0 301n {vdd} 324.3n {vdd} 324.8n 0 352.5n 0 353n {vdd} 374.3n {vdd} 374.8n 0 402.5n 0 403n {vdd} 424.3n {vdd} 424.8n 0)
RB_DZ b_dz_s b_dz 50
VOA_RST oa_rst_s 0 pwl(0 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0)
ROA_RST oa_rst_s oa_rst 50
VHS hs_s 0 pwl(0 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0)
RHS hs_s hs 50

* DEVICE UNDER TEST
Xdut inp inn vrefp vrefn vcm vcmi ib en enb ph pl outp outn
+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz
+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst avdd_mdac avdd vss mdac

* The op-amp and CMFB take their supply through the converter's supply gate.
Venb enb 0 0
Xgate enb avdd avdd_mdac vss supply_gate fingers={fingers_mdac}

* NEXT STAGES
* The comparator pair is a 30 fF stand-in per side until subadc exists.
XHSP outp holdp hs avdd avdd vss bootsw
XHSN outn holdn hs avdd avdd vss bootsw
XHP holdp vss cap_cmim w=18.26e-6 l=18.26e-6 m=1
XHN holdn vss cap_cmim w=18.26e-6 l=18.26e-6 m=1
XSUBP outp vss cap_cmim w=4.47e-6 l=4.47e-6 m=1
XSUBN outn vss cap_cmim w=4.47e-6 l=4.47e-6 m=1

.include spice/mdac.sp
.include spice/mdac_core.sp
.include spice/kayshape_ana.sp

* The SC CMFB settles its DC level over tens of phases, so its node starts near the typical level.
* The banks toggle with the op-amp in reset for the first 300 ns, because at ff_hot the CMFB was
* still 40 mV off its level at 150 ns and spoilt the first two residues.
.ic v(xdut.cmfb)=0.36

.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp) v(inn) v(outp) v(outn) v(vrefp) v(vrefn)
tran 0.1n 725n

* SAMPLES AT THE EARLY EDGES
* Bank A: input at the fall of A_TOP, residue at the fall of B_TOP in the next half.
* Bank B: input is that residue, output at the next fall of A_TOP.
let vdiff = v(inp) - v(inn)
let rdiff = v(outp) - v(outn)
let rref = v(vrefp) - v(vrefn)
meas tran in0 find vdiff at=323.5n
meas tran ra0 find rdiff at=348.5n
meas tran rb0 find rdiff at=373.5n
meas tran ref0 find rref at=348.5n
meas tran in1 find vdiff at=373.5n
meas tran ra1 find rdiff at=398.5n
meas tran rb1 find rdiff at=423.5n
meas tran ref1 find rref at=398.5n
meas tran in2 find vdiff at=423.5n
meas tran ra2 find rdiff at=448.5n
meas tran rb2 find rdiff at=473.5n
meas tran ref2 find rref at=448.5n
meas tran in3 find vdiff at=473.5n
meas tran ra3 find rdiff at=498.5n
meas tran rb3 find rdiff at=523.5n
meas tran ref3 find rref at=498.5n
meas tran in4 find vdiff at=523.5n
meas tran ra4 find rdiff at=548.5n
meas tran rb4 find rdiff at=573.5n
meas tran ref4 find rref at=548.5n
meas tran in5 find vdiff at=573.5n
meas tran ra5 find rdiff at=598.5n
meas tran rb5 find rdiff at=623.5n
meas tran ref5 find rref at=598.5n
meas tran in6 find vdiff at=623.5n
meas tran ra6 find rdiff at=648.5n
meas tran rb6 find rdiff at=673.5n
meas tran ref6 find rref at=648.5n
meas tran in7 find vdiff at=673.5n
meas tran ra7 find rdiff at=698.5n
meas tran rb7 find rdiff at=723.5n
meas tran ref7 find rref at=698.5n

* RECORD
* A new plot without a time scale, so that wrdata writes one row per sample.
setplot new
let bank = vector(16)
let vin = vector(16)
let vout = vector(16)
let digit = vector(16)
let vref = vector(16)
let bank[0] = 0
let bank[1] = 1
let vin[0] = tran1.in0
let vout[0] = tran1.ra0
let vin[1] = tran1.ra0
let vout[1] = tran1.rb0
let digit[0] = 0
let digit[1] = 0
let vref[0] = tran1.ref0
let vref[1] = tran1.ref0
let bank[2] = 0
let bank[3] = 1
let vin[2] = tran1.in1
let vout[2] = tran1.ra1
let vin[3] = tran1.ra1
let vout[3] = tran1.rb1
let digit[2] = 0
let digit[3] = 0
let vref[2] = tran1.ref1
let vref[3] = tran1.ref1
let bank[4] = 0
let bank[5] = 1
let vin[4] = tran1.in2
let vout[4] = tran1.ra2
let vin[5] = tran1.ra2
let vout[5] = tran1.rb2
let digit[4] = 0
let digit[5] = 1
let vref[4] = tran1.ref2
let vref[5] = tran1.ref2
let bank[6] = 0
let bank[7] = 1
let vin[6] = tran1.in3
let vout[6] = tran1.ra3
let vin[7] = tran1.ra3
let vout[7] = tran1.rb3
let digit[6] = 0
let digit[7] = -1
let vref[6] = tran1.ref3
let vref[7] = tran1.ref3
let bank[8] = 0
let bank[9] = 1
let vin[8] = tran1.in4
let vout[8] = tran1.ra4
let vin[9] = tran1.ra4
let vout[9] = tran1.rb4
let digit[8] = 1
let digit[9] = -1
let vref[8] = tran1.ref4
let vref[9] = tran1.ref4
let bank[10] = 0
let bank[11] = 1
let vin[10] = tran1.in5
let vout[10] = tran1.ra5
let vin[11] = tran1.ra5
let vout[11] = tran1.rb5
let digit[10] = -1
let digit[11] = 1
let vref[10] = tran1.ref5
let vref[11] = tran1.ref5
let bank[12] = 0
let bank[13] = 1
let vin[12] = tran1.in6
let vout[12] = tran1.ra6
let vin[13] = tran1.ra6
let vout[13] = tran1.rb6
let digit[12] = 0
let digit[13] = 1
let vref[12] = tran1.ref6
let vref[13] = tran1.ref6
let bank[14] = 0
let bank[15] = 1
let vin[14] = tran1.in7
let vout[14] = tran1.ra7
let vin[15] = tran1.ra7
let vout[15] = tran1.rb7
let digit[14] = 0
let digit[15] = -1
let vref[14] = tran1.ref7
let vref[15] = tran1.ref7
set wr_singlescale
set wr_vecnames
wrdata residue.txt bank vin vout digit vref
.endc
.end
