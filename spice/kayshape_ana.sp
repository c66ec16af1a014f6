* kayshape_ana: every analog block and the switch drivers

* SUPPLY GATE OF THE POWER-DOWN
* One thick-oxide sg13_hv_pmos, used only as a power switch, feeds a block's gated rail from
* AVDD, and a clamp holds the rail at VSS while ENB is high. It is the one device outside
* sg13_lv: an sg13_lv header leaks about ten times more for the same resistance, and at the
* resistance the op-amp needs it breaks the powered-down limit. The header is 10 um fingers
* at L = 0.45 um; fingers sets the width.
.subckt supply_gate ENB AVDD AVDD_GATED VSS fingers=20
xheader AVDD_GATED ENB AVDD AVDD sg13_hv_pmos w={10u*fingers} l=0.45u ng={fingers} m=1
xclamp AVDD_GATED ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends supply_gate

* Widths of the supply gates in 10 um fingers. At ss_cold the MDAC's gate is 7.4 ohm, 10 mV at
* the op-amp's 1.3 mA, and the comparator pair's and the loop's are 74 ohm, under 4 mV and
* 11 mV at their average currents of 50 and 150 uA. Each gate leaks about 9 pA per um of width
* at ff_hot. Benches that load a block through its gate use these.
.param fingers_mdac=300 fingers_sub=30 fingers_loop=30

.subckt kayshape_ana AVDD DVDD VSS INP INN VREFP VREFN VCM CLK EN
+ ROLE0 ROLE1 ROLE2 ROLE3 ROLE4 ROLE5 ROLE6 ROLE7 ROLE8 ROLE9 ROLE10 ROLE11 ROLE12
+ ROLE13 ROLE14 ROLE15 ROLE16 ROLE17 ROLE18 ROLE19 ROLE20 ROLE21 ROLE22 ROLE23 ROLE24 ROLE25
+ CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DS_BIT

* BIAS
xbias EN IB_OPA IB_DSM VCMI AVDD VSS bias_beta

* POWER-DOWN
* ENB drives the header gates, the clamps and the parks. The stacked pull-down leaks about a
* quarter of a single device while EN is low.
xenb_p ENB EN AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xenb_n ENB EN ENB_STACK VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xenb_s ENB_STACK EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* supply gates
xgate_mdac ENB AVDD AVDD_MDAC VSS supply_gate fingers={fingers_mdac}
xgate_sub ENB AVDD AVDD_SUB VSS supply_gate fingers={fingers_sub}
xgate_loop ENB AVDD AVDD_LOOP VSS supply_gate fingers={fingers_loop}

* rail decoupling for the comparators' strobe current
xdec_sub AVDD_SUB VSS cap_cmim w=36.5u l=36.5u m=1
xdec_loop AVDD_LOOP VSS cap_cmim w=36.5u l=36.5u m=1

* PHASES AND SWITCH DRIVERS
xphase CLK EN PH PL PHE PLE STBH STBL LSTB DVDD VSS phasegen
xdrive ROLE0 ROLE1 ROLE2 ROLE3 ROLE4 ROLE5 ROLE6 ROLE7 ROLE8 ROLE9 ROLE10 ROLE11 ROLE12
+ ROLE13 ROLE14 ROLE15 ROLE16 ROLE17 ROLE18 ROLE19 ROLE20 ROLE21 ROLE22 ROLE23 ROLE24 ROLE25
+ PH PL PHE PLE STBH STBL HI LO
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ SUB_IN SUB_RES STB HS0 HS1 HG0 HG1 INT_RST
+ CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DVDD VSS swdrv

* MDAC
xmdac INP INN VREFP VREFN VCM VCMI IB_OPA EN ENB PH PL OUTP OUTN
+ A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
+ B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
+ AVDD_MDAC AVDD VSS mdac

* COMPARATOR PAIR
xsub INP INN OUTP OUTN VREFP VREFN SUB_IN SUB_RES STB EN ENB HI LO AVDD_SUB AVDD VSS subadc

* RESIDUE LOOP
xloop OUTP OUTN VREFP VCM IB_DSM EN ENB HS0 HS1 HG0 HG1 INT_RST LSTB DS_BIT AVDD_LOOP AVDD VSS dsm

.ends kayshape_ana
