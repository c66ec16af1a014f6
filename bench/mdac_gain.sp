* MDAC residue gain of banks A and B in the converter's phase order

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
Xbias en ib_opa ib_dsm vcmi avdd vss bias_beta
* The loop's bias pin is loaded as gm_deg loads it, with a PMOS diode.
XMDSM ib_dsm ib_dsm avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1

* INPUT
* Each frame's level changes early in the P7 before it is sampled. The levels and the DAC digits
* put every bank's residues near both ends of +-0.25 V, after previous digits of -1, 0 and +1 with
* inputs of both signs, and two residues of each bank beyond +-0.37 V, where the converter's reach.
* They are chosen for the reference of about 0.515 V that the threshold ladder leaves behind the
* 50 ohm sources.
VINP vinp 0 pwl(0n 0.60000 377n 0.60000 377.5n 0.41375 577n 0.41375 577.5n 0.48000 777n 0.48000 777.5n 0.58250)
RINP vinp inp 50
VINN vinn 0 pwl(0n 0.60000 377n 0.60000 377.5n 0.78625 577n 0.78625 577.5n 0.72000 777n 0.72000 777.5n 0.61750)
RINN vinn inn 50

* SWITCH CONTROLS
* Each control comes from a 50 ohm source with 0.5 ns edges, in the order that swdrv makes them.
* TOP and OPIN follow the early phase, which falls 0.5 ns before the main one. The DAC closes 2 ns
* into its phase and opens 0.3 ns after it. A bank that samples the output first parks its Cs bottom
* plates at VCM for about 1 ns and closes their output switch 0.3 ns later. The op-amp is reset
* in P0 while bank A samples the input, and the first 400 ns hold every bank in reset while the bias
* and the CMFB settle.
VA_TOP a_top_s 0 pwl(0n 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 500.5n 0 501n {vdd} 523.5n {vdd} 524n 0 550.5n 0 551n {vdd} 573.5n {vdd} 574n 0 575.5n 0 576n {vdd} 598.5n {vdd} 599n 0 600.5n 0 601n {vdd} 623.5n {vdd} 624n 0 650.5n 0 651n {vdd} 673.5n {vdd} 674n 0 700.5n 0 701n {vdd} 723.5n {vdd} 724n 0 750.5n 0 751n {vdd} 773.5n {vdd} 774n 0 775.5n 0 776n {vdd} 798.5n {vdd} 799n 0 800.5n 0 801n {vdd} 823.5n {vdd} 824n 0 850.5n 0 851n {vdd} 873.5n {vdd} 874n 0 900.5n 0 901n {vdd} 923.5n {vdd} 924n 0 950.5n 0 951n {vdd} 973.5n {vdd} 974n 0 975.5n 0 976n {vdd} 998.5n {vdd} 999n 0)
RA_TOP a_top_s a_top 50
VA_OPIN a_opin_s 0 pwl(0n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 525.5n 0 526n {vdd} 548.5n {vdd} 549n 0 625.5n 0 626n {vdd} 648.5n {vdd} 649n 0 675.5n 0 676n {vdd} 698.5n {vdd} 699n 0 725.5n 0 726n {vdd} 748.5n {vdd} 749n 0 825.5n 0 826n {vdd} 848.5n {vdd} 849n 0 875.5n 0 876n {vdd} 898.5n {vdd} 899n 0 925.5n 0 926n {vdd} 948.5n {vdd} 949n 0)
RA_OPIN a_opin_s a_opin 50
VA_IN a_in_s 0 pwl(0n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 800.5n 0 801n {vdd} 824n {vdd} 824.5n 0)
RA_IN a_in_s a_in 50
VA_CSO a_cso_s 0 pwl(0n 0 451.8n 0 452.3n {vdd} 474n {vdd} 474.5n 0 501.8n 0 502.3n {vdd} 524n {vdd} 524.5n 0 651.8n 0 652.3n {vdd} 674n {vdd} 674.5n 0 701.8n 0 702.3n {vdd} 724n {vdd} 724.5n 0 851.8n 0 852.3n {vdd} 874n {vdd} 874.5n 0 901.8n 0 902.3n {vdd} 924n {vdd} 924.5n 0)
RA_CSO a_cso_s a_cso 50
VA_CFO a_cfo_s 0 pwl(0n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0 725.5n 0 726n {vdd} 749n {vdd} 749.5n 0 825.5n 0 826n {vdd} 849n {vdd} 849.5n 0 850.5n 0 851n {vdd} 874n {vdd} 874.5n 0 875.5n 0 876n {vdd} 899n {vdd} 899.5n 0 900.5n 0 901n {vdd} 924n {vdd} 924.5n 0 925.5n 0 926n {vdd} 949n {vdd} 949.5n 0)
RA_CFO a_cfo_s a_cfo 50
VA_DP a_dp_s 0 pwl(0n 0 527.5n 0 528n {vdd} 549.3n {vdd} 549.8n 0 677.5n 0 678n {vdd} 699.3n {vdd} 699.8n 0 877.5n 0 878n {vdd} 899.3n {vdd} 899.8n 0)
RA_DP a_dp_s a_dp 50
VA_DPB a_dpb_s 0 pwl(0n {vdd} 527.5n {vdd} 528n 0 549.3n 0 549.8n {vdd} 677.5n {vdd} 678n 0 699.3n 0 699.8n {vdd} 877.5n {vdd} 878n 0 899.3n 0 899.8n {vdd})
RA_DPB a_dpb_s a_dpb 50
VA_DN a_dn_s 0 pwl(0n 0 427.5n 0 428n {vdd} 449.3n {vdd} 449.8n 0 627.5n 0 628n {vdd} 649.3n {vdd} 649.8n 0 727.5n 0 728n {vdd} 749.3n {vdd} 749.8n 0 827.5n 0 828n {vdd} 849.3n {vdd} 849.8n 0)
RA_DN a_dn_s a_dn 50
VA_DNB a_dnb_s 0 pwl(0n {vdd} 427.5n {vdd} 428n 0 449.3n 0 449.8n {vdd} 627.5n {vdd} 628n 0 649.3n 0 649.8n {vdd} 727.5n {vdd} 728n 0 749.3n 0 749.8n {vdd} 827.5n {vdd} 828n 0 849.3n 0 849.8n {vdd})
RA_DNB a_dnb_s a_dnb 50
VA_DZ a_dz_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 450.5n 0 451n {vdd} 451.3n {vdd} 451.8n 0 477.5n 0 478n {vdd} 499.3n {vdd} 499.8n 0 500.5n 0 501n {vdd} 501.3n {vdd} 501.8n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 650.5n 0 651n {vdd} 651.3n {vdd} 651.8n 0 700.5n 0 701n {vdd} 701.3n {vdd} 701.8n 0 750.5n 0 751n {vdd} 774n {vdd} 774.5n 0 775.5n 0 776n {vdd} 799n {vdd} 799.5n 0 850.5n 0 851n {vdd} 851.3n {vdd} 851.8n 0 900.5n 0 901n {vdd} 901.3n {vdd} 901.8n 0 927.5n 0 928n {vdd} 949.3n {vdd} 949.8n 0 950.5n 0 951n {vdd} 974n {vdd} 974.5n 0 975.5n 0 976n {vdd} 999n {vdd} 999.5n 0)
RA_DZ a_dz_s a_dz 50
VB_TOP b_top_s 0 pwl(0n 0 0.5n 0 1n {vdd} 23.5n {vdd} 24n 0 25.5n 0 26n {vdd} 48.5n {vdd} 49n 0 50.5n 0 51n {vdd} 73.5n {vdd} 74n 0 75.5n 0 76n {vdd} 98.5n {vdd} 99n 0 100.5n 0 101n {vdd} 123.5n {vdd} 124n 0 125.5n 0 126n {vdd} 148.5n {vdd} 149n 0 150.5n 0 151n {vdd} 173.5n {vdd} 174n 0 175.5n 0 176n {vdd} 198.5n {vdd} 199n 0 200.5n 0 201n {vdd} 223.5n {vdd} 224n 0 225.5n 0 226n {vdd} 248.5n {vdd} 249n 0 250.5n 0 251n {vdd} 273.5n {vdd} 274n 0 275.5n 0 276n {vdd} 298.5n {vdd} 299n 0 300.5n 0 301n {vdd} 323.5n {vdd} 324n 0 325.5n 0 326n {vdd} 348.5n {vdd} 349n 0 350.5n 0 351n {vdd} 373.5n {vdd} 374n 0 375.5n 0 376n {vdd} 398.5n {vdd} 399n 0 400.5n 0 401n {vdd} 423.5n {vdd} 424n 0 425.5n 0 426n {vdd} 448.5n {vdd} 449n 0 475.5n 0 476n {vdd} 498.5n {vdd} 499n 0 525.5n 0 526n {vdd} 548.5n {vdd} 549n 0 600.5n 0 601n {vdd} 623.5n {vdd} 624n 0 625.5n 0 626n {vdd} 648.5n {vdd} 649n 0 675.5n 0 676n {vdd} 698.5n {vdd} 699n 0 725.5n 0 726n {vdd} 748.5n {vdd} 749n 0 800.5n 0 801n {vdd} 823.5n {vdd} 824n 0 825.5n 0 826n {vdd} 848.5n {vdd} 849n 0 875.5n 0 876n {vdd} 898.5n {vdd} 899n 0 925.5n 0 926n {vdd} 948.5n {vdd} 949n 0)
RB_TOP b_top_s b_top 50
VB_OPIN b_opin_s 0 pwl(0n 0 450.5n 0 451n {vdd} 473.5n {vdd} 474n 0 500.5n 0 501n {vdd} 523.5n {vdd} 524n 0 550.5n 0 551n {vdd} 573.5n {vdd} 574n 0 575.5n 0 576n {vdd} 598.5n {vdd} 599n 0 650.5n 0 651n {vdd} 673.5n {vdd} 674n 0 700.5n 0 701n {vdd} 723.5n {vdd} 724n 0 750.5n 0 751n {vdd} 773.5n {vdd} 774n 0 775.5n 0 776n {vdd} 798.5n {vdd} 799n 0 850.5n 0 851n {vdd} 873.5n {vdd} 874n 0 900.5n 0 901n {vdd} 923.5n {vdd} 924n 0 950.5n 0 951n {vdd} 973.5n {vdd} 974n 0 975.5n 0 976n {vdd} 998.5n {vdd} 999n 0)
RB_OPIN b_opin_s b_opin 50
VB_CSO b_cso_s 0 pwl(0n 0 426.8n 0 427.3n {vdd} 449n {vdd} 449.5n 0 476.8n 0 477.3n {vdd} 499n {vdd} 499.5n 0 526.8n 0 527.3n {vdd} 549n {vdd} 549.5n 0 626.8n 0 627.3n {vdd} 649n {vdd} 649.5n 0 676.8n 0 677.3n {vdd} 699n {vdd} 699.5n 0 726.8n 0 727.3n {vdd} 749n {vdd} 749.5n 0 826.8n 0 827.3n {vdd} 849n {vdd} 849.5n 0 876.8n 0 877.3n {vdd} 899n {vdd} 899.5n 0 926.8n 0 927.3n {vdd} 949n {vdd} 949.5n 0)
RB_CSO b_cso_s b_cso 50
VB_CFO b_cfo_s 0 pwl(0n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0 725.5n 0 726n {vdd} 749n {vdd} 749.5n 0 750.5n 0 751n {vdd} 774n {vdd} 774.5n 0 775.5n 0 776n {vdd} 799n {vdd} 799.5n 0 825.5n 0 826n {vdd} 849n {vdd} 849.5n 0 850.5n 0 851n {vdd} 874n {vdd} 874.5n 0 875.5n 0 876n {vdd} 899n {vdd} 899.5n 0 900.5n 0 901n {vdd} 924n {vdd} 924.5n 0 925.5n 0 926n {vdd} 949n {vdd} 949.5n 0 950.5n 0 951n {vdd} 974n {vdd} 974.5n 0 975.5n 0 976n {vdd} 999n {vdd} 999.5n 0)
RB_CFO b_cfo_s b_cfo 50
VB_DP b_dp_s 0 pwl(0n 0 752.5n 0 753n {vdd} 774.3n {vdd} 774.8n 0 777.5n 0 778n {vdd} 799.3n {vdd} 799.8n 0 852.5n 0 853n {vdd} 874.3n {vdd} 874.8n 0 902.5n 0 903n {vdd} 924.3n {vdd} 924.8n 0)
RB_DP b_dp_s b_dp 50
VB_DPB b_dpb_s 0 pwl(0n {vdd} 752.5n {vdd} 753n 0 774.3n 0 774.8n {vdd} 777.5n {vdd} 778n 0 799.3n 0 799.8n {vdd} 852.5n {vdd} 853n 0 874.3n 0 874.8n {vdd} 902.5n {vdd} 903n 0 924.3n 0 924.8n {vdd})
RB_DPB b_dpb_s b_dpb 50
VB_DN b_dn_s 0 pwl(0n 0 452.5n 0 453n {vdd} 474.3n {vdd} 474.8n 0 702.5n 0 703n {vdd} 724.3n {vdd} 724.8n 0)
RB_DN b_dn_s b_dn 50
VB_DNB b_dnb_s 0 pwl(0n {vdd} 452.5n {vdd} 453n 0 474.3n 0 474.8n {vdd} 702.5n {vdd} 703n 0 724.3n 0 724.8n {vdd})
RB_DNB b_dnb_s b_dnb 50
VB_DZ b_dz_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 425.5n 0 426n {vdd} 426.3n {vdd} 426.8n 0 475.5n 0 476n {vdd} 476.3n {vdd} 476.8n 0 502.5n 0 503n {vdd} 524.3n {vdd} 524.8n 0 525.5n 0 526n {vdd} 526.3n {vdd} 526.8n 0 552.5n 0 553n {vdd} 574.3n {vdd} 574.8n 0 577.5n 0 578n {vdd} 599.3n {vdd} 599.8n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 625.5n 0 626n {vdd} 626.3n {vdd} 626.8n 0 652.5n 0 653n {vdd} 674.3n {vdd} 674.8n 0 675.5n 0 676n {vdd} 676.3n {vdd} 676.8n 0 725.5n 0 726n {vdd} 726.3n {vdd} 726.8n 0 800.5n 0 801n {vdd} 824n {vdd} 824.5n 0 825.5n 0 826n {vdd} 826.3n {vdd} 826.8n 0 875.5n 0 876n {vdd} 876.3n {vdd} 876.8n 0 925.5n 0 926n {vdd} 926.3n {vdd} 926.8n 0 952.5n 0 953n {vdd} 974.3n {vdd} 974.8n 0 977.5n 0 978n {vdd} 999.3n {vdd} 999.8n 0)
RB_DZ b_dz_s b_dz 50
VOA_RST oa_rst_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 800.5n 0 801n {vdd} 824n {vdd} 824.5n 0)
ROA_RST oa_rst_s oa_rst 50
VHS0 hs0_s 0 pwl(0n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 750.5n 0 751n {vdd} 774n {vdd} 774.5n 0 775.5n 0 776n {vdd} 799n {vdd} 799.5n 0 950.5n 0 951n {vdd} 974n {vdd} 974.5n 0 975.5n 0 976n {vdd} 999n {vdd} 999.5n 0)
RHS0 hs0_s hs0 50
VSUB_IN sub_in_s 0 pwl(0n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 800.5n 0 801n {vdd} 824n {vdd} 824.5n 0)
RSUB_IN sub_in_s sub_in 50
VSUB_RES sub_res_s 0 pwl(0n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0 725.5n 0 726n {vdd} 749n {vdd} 749.5n 0 825.5n 0 826n {vdd} 849n {vdd} 849.5n 0 850.5n 0 851n {vdd} 874n {vdd} 874.5n 0 875.5n 0 876n {vdd} 899n {vdd} 899.5n 0 900.5n 0 901n {vdd} 924n {vdd} 924.5n 0 925.5n 0 926n {vdd} 949n {vdd} 949.5n 0)
RSUB_RES sub_res_s sub_res 50
VSTB stb_s 0 pwl(0n 0 423.5n 0 424n {vdd} 437n {vdd} 437.5n 0 448.5n 0 449n {vdd} 462n {vdd} 462.5n 0 473.5n 0 474n {vdd} 487n {vdd} 487.5n 0 498.5n 0 499n {vdd} 512n {vdd} 512.5n 0 523.5n 0 524n {vdd} 537n {vdd} 537.5n 0 548.5n 0 549n {vdd} 562n {vdd} 562.5n 0 623.5n 0 624n {vdd} 637n {vdd} 637.5n 0 648.5n 0 649n {vdd} 662n {vdd} 662.5n 0 673.5n 0 674n {vdd} 687n {vdd} 687.5n 0 698.5n 0 699n {vdd} 712n {vdd} 712.5n 0 723.5n 0 724n {vdd} 737n {vdd} 737.5n 0 748.5n 0 749n {vdd} 762n {vdd} 762.5n 0 823.5n 0 824n {vdd} 837n {vdd} 837.5n 0 848.5n 0 849n {vdd} 862n {vdd} 862.5n 0 873.5n 0 874n {vdd} 887n {vdd} 887.5n 0 898.5n 0 899n {vdd} 912n {vdd} 912.5n 0 923.5n 0 924n {vdd} 937n {vdd} 937.5n 0 948.5n 0 949n {vdd} 962n {vdd} 962.5n 0)
RSTB stb_s stb 50
VPH ph_s 0 pwl(0n 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0 50.5n 0 51n {vdd} 74n {vdd} 74.5n 0 100.5n 0 101n {vdd} 124n {vdd} 124.5n 0 150.5n 0 151n {vdd} 174n {vdd} 174.5n 0 200.5n 0 201n {vdd} 224n {vdd} 224.5n 0 250.5n 0 251n {vdd} 274n {vdd} 274.5n 0 300.5n 0 301n {vdd} 324n {vdd} 324.5n 0 350.5n 0 351n {vdd} 374n {vdd} 374.5n 0 400.5n 0 401n {vdd} 424n {vdd} 424.5n 0 450.5n 0 451n {vdd} 474n {vdd} 474.5n 0 500.5n 0 501n {vdd} 524n {vdd} 524.5n 0 550.5n 0 551n {vdd} 574n {vdd} 574.5n 0 600.5n 0 601n {vdd} 624n {vdd} 624.5n 0 650.5n 0 651n {vdd} 674n {vdd} 674.5n 0 700.5n 0 701n {vdd} 724n {vdd} 724.5n 0 750.5n 0 751n {vdd} 774n {vdd} 774.5n 0 800.5n 0 801n {vdd} 824n {vdd} 824.5n 0 850.5n 0 851n {vdd} 874n {vdd} 874.5n 0 900.5n 0 901n {vdd} 924n {vdd} 924.5n 0 950.5n 0 951n {vdd} 974n {vdd} 974.5n 0)
RPH ph_s ph 50
VPL pl_s 0 pwl(0n 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0 75.5n 0 76n {vdd} 99n {vdd} 99.5n 0 125.5n 0 126n {vdd} 149n {vdd} 149.5n 0 175.5n 0 176n {vdd} 199n {vdd} 199.5n 0 225.5n 0 226n {vdd} 249n {vdd} 249.5n 0 275.5n 0 276n {vdd} 299n {vdd} 299.5n 0 325.5n 0 326n {vdd} 349n {vdd} 349.5n 0 375.5n 0 376n {vdd} 399n {vdd} 399.5n 0 425.5n 0 426n {vdd} 449n {vdd} 449.5n 0 475.5n 0 476n {vdd} 499n {vdd} 499.5n 0 525.5n 0 526n {vdd} 549n {vdd} 549.5n 0 575.5n 0 576n {vdd} 599n {vdd} 599.5n 0 625.5n 0 626n {vdd} 649n {vdd} 649.5n 0 675.5n 0 676n {vdd} 699n {vdd} 699.5n 0 725.5n 0 726n {vdd} 749n {vdd} 749.5n 0 775.5n 0 776n {vdd} 799n {vdd} 799.5n 0 825.5n 0 826n {vdd} 849n {vdd} 849.5n 0 875.5n 0 876n {vdd} 899n {vdd} 899.5n 0 925.5n 0 926n {vdd} 949n {vdd} 949.5n 0 975.5n 0 976n {vdd} 999n {vdd} 999.5n 0)
RPL pl_s pl 50

* DEVICE UNDER TEST
Xdut inp inn vrefp vrefn vcm vcmi ib_opa en enb ph pl outp outn
+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz
+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst avdd_mdac avdd vss mdac

* The op-amp and CMFB take their supply through the converter's supply gate.
Venb enb 0 0
Xgate enb avdd avdd_mdac vss supply_gate fingers={fingers_mdac}

* NEXT STAGES
* comparator pair with its threshold ladder and input mux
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
option method=gear reltol=1e-4
save v(inp) v(inn) v(outp) v(outn) v(vrefp) v(vrefn)
tran 0.1n 1000n

* SAMPLES AT THE EARLY EDGES
* A residue is read when the other bank's top plates open on it, the input when bank A's do.
let vdiff = v(inp) - v(inn)
let rdiff = v(outp) - v(outn)
let rref = v(vrefp) - v(vrefn)
meas tran in0 find vdiff at=423.5n
meas tran r01 find rdiff at=448.5n
meas tran ref01 find rref at=448.5n
meas tran r02 find rdiff at=473.5n
meas tran ref02 find rref at=473.5n
meas tran r03 find rdiff at=498.5n
meas tran ref03 find rref at=498.5n
meas tran r04 find rdiff at=523.5n
meas tran ref04 find rref at=523.5n
meas tran r05 find rdiff at=548.5n
meas tran ref05 find rref at=548.5n
meas tran r06 find rdiff at=573.5n
meas tran ref06 find rref at=573.5n
meas tran in1 find vdiff at=623.5n
meas tran r11 find rdiff at=648.5n
meas tran ref11 find rref at=648.5n
meas tran r12 find rdiff at=673.5n
meas tran ref12 find rref at=673.5n
meas tran r13 find rdiff at=698.5n
meas tran ref13 find rref at=698.5n
meas tran r14 find rdiff at=723.5n
meas tran ref14 find rref at=723.5n
meas tran r15 find rdiff at=748.5n
meas tran ref15 find rref at=748.5n
meas tran r16 find rdiff at=773.5n
meas tran ref16 find rref at=773.5n
meas tran in2 find vdiff at=823.5n
meas tran r21 find rdiff at=848.5n
meas tran ref21 find rref at=848.5n
meas tran r22 find rdiff at=873.5n
meas tran ref22 find rref at=873.5n
meas tran r23 find rdiff at=898.5n
meas tran ref23 find rref at=898.5n
meas tran r24 find rdiff at=923.5n
meas tran ref24 find rref at=923.5n
meas tran r25 find rdiff at=948.5n
meas tran ref25 find rref at=948.5n
meas tran r26 find rdiff at=973.5n
meas tran ref26 find rref at=973.5n

* RECORD
* A new plot without a time scale, so that wrdata writes one row per sample. prev is the digit that
* the other bank applied in the phase before.
setplot new
let bank = vector(18)
let vin = vector(18)
let vout = vector(18)
let digit = vector(18)
let vref = vector(18)
let prev = vector(18)
let bank[0] = 0
let vin[0] = tran1.in0
let vout[0] = tran1.r01
let digit[0] = -1
let vref[0] = tran1.ref01
let prev[0] = 0
let bank[1] = 1
let vin[1] = tran1.r01
let vout[1] = tran1.r02
let digit[1] = -1
let vref[1] = tran1.ref02
let prev[1] = -1
let bank[2] = 0
let vin[2] = tran1.r02
let vout[2] = tran1.r03
let digit[2] = 0
let vref[2] = tran1.ref03
let prev[2] = -1
let bank[3] = 1
let vin[3] = tran1.r03
let vout[3] = tran1.r04
let digit[3] = 0
let vref[3] = tran1.ref04
let prev[3] = 0
let bank[4] = 0
let vin[4] = tran1.r04
let vout[4] = tran1.r05
let digit[4] = 1
let vref[4] = tran1.ref05
let prev[4] = 0
let bank[5] = 1
let vin[5] = tran1.r05
let vout[5] = tran1.r06
let digit[5] = 0
let vref[5] = tran1.ref06
let prev[5] = 1
let bank[6] = 0
let vin[6] = tran1.in1
let vout[6] = tran1.r11
let digit[6] = -1
let vref[6] = tran1.ref11
let prev[6] = 0
let bank[7] = 1
let vin[7] = tran1.r11
let vout[7] = tran1.r12
let digit[7] = 0
let vref[7] = tran1.ref12
let prev[7] = -1
let bank[8] = 0
let vin[8] = tran1.r12
let vout[8] = tran1.r13
let digit[8] = 1
let vref[8] = tran1.ref13
let prev[8] = 0
let bank[9] = 1
let vin[9] = tran1.r13
let vout[9] = tran1.r14
let digit[9] = -1
let vref[9] = tran1.ref14
let prev[9] = 1
let bank[10] = 0
let vin[10] = tran1.r14
let vout[10] = tran1.r15
let digit[10] = -1
let vref[10] = tran1.ref15
let prev[10] = -1
let bank[11] = 1
let vin[11] = tran1.r15
let vout[11] = tran1.r16
let digit[11] = 1
let vref[11] = tran1.ref16
let prev[11] = -1
let bank[12] = 0
let vin[12] = tran1.in2
let vout[12] = tran1.r21
let digit[12] = -1
let vref[12] = tran1.ref21
let prev[12] = 0
let bank[13] = 1
let vin[13] = tran1.r21
let vout[13] = tran1.r22
let digit[13] = 1
let vref[13] = tran1.ref22
let prev[13] = -1
let bank[14] = 0
let vin[14] = tran1.r22
let vout[14] = tran1.r23
let digit[14] = 1
let vref[14] = tran1.ref23
let prev[14] = 1
let bank[15] = 1
let vin[15] = tran1.r23
let vout[15] = tran1.r24
let digit[15] = 1
let vref[15] = tran1.ref24
let prev[15] = 1
let bank[16] = 0
let vin[16] = tran1.r24
let vout[16] = tran1.r25
let digit[16] = 0
let vref[16] = tran1.ref25
let prev[16] = 1
let bank[17] = 1
let vin[17] = tran1.r25
let vout[17] = tran1.r26
let digit[17] = 0
let vref[17] = tran1.ref26
let prev[17] = 0
set wr_singlescale
set wr_vecnames
wrdata residue.txt bank vin vout digit vref prev
.endc
.end
