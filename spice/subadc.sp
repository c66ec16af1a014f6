* COMPARATOR PAIR AND INPUT MUX
.subckt subadc INP INN OUTP OUTN VREFP VREFN SUB_IN SUB_RES STB EN ENB HI LO
+ AVDD_GATED AVDD VSS

* input and residue mux
xin_p INP CMP_P SUB_IN AVDD_GATED AVDD VSS bootsw
xin_n INN CMP_N SUB_IN AVDD_GATED AVDD VSS bootsw
xres_p OUTP CMP_P SUB_RES AVDD_GATED AVDD VSS bootsw
xres_n OUTN CMP_N SUB_RES AVDD_GATED AVDD VSS bootsw

* parked at VSS while EN is low, minimum size
xpark_p CMP_P ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpark_n CMP_N ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwire_p CMP_P VSS cparasitic C=15f
xwire_n CMP_N VSS cparasitic C=15f

* threshold ladder, taps at 3/8 and 5/8
* A switch at each end opens the ladder while EN is low, so that neither reference feeds the
* taps' leakage. Each is 45 ohm at ss_cold, 0.5 % of the ladder, and the pair keeps the taps
* symmetric about the ladder's middle. The top switch's well is on AVDD, which stays live.
xladder_foot FOOT EN VREFN VSS sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xladder_head HEAD ENB VREFP AVDD sg13_lv_pmos w=105u l=0.13u ng=21 m=1
xr1 FOOT TAP1 VSS rppd w=4u l=19u m=1 b=0
xr2 TAP1 TAP2 VSS rppd w=4u l=19u m=1 b=0
xr3 TAP2 TAP3 VSS rppd w=4u l=19u m=1 b=0
xr4 TAP3 TAP4 VSS rppd w=4u l=19u m=1 b=0
xr5 TAP4 TAP5 VSS rppd w=4u l=19u m=1 b=0
xr6 TAP5 TAP6 VSS rppd w=4u l=19u m=1 b=0
xr7 TAP6 TAP7 VSS rppd w=4u l=19u m=1 b=0
xr8 TAP7 HEAD VSS rppd w=4u l=19u m=1 b=0
xdec3 TAP3 VSS cap_cmim w=73u l=73u m=1
xdec5 TAP5 VSS cap_cmim w=73u l=73u m=1

* REFERENCE MUX REPLICA
* The preamps see the taps through a copy of the input mux, switched by the
* same controls, parked and wired alike, so that the mux turn-off moves both
* input pairs of each preamp by the same common-mode step.
* The 46 ohm of rsil and the 8 pF taps matched the input source while the
* StrongARMs drew their gate charge from these nodes. The preamps draw none.
* Both stay as they were, and the preamp figures were taken with them.
xsrc_p TAP5 SRC_P VSS rsil w=2u l=11u m=1 b=0
xsrc_n TAP3 SRC_N VSS rsil w=2u l=11u m=1 b=0
xrin_p SRC_P REF_P SUB_IN AVDD_GATED AVDD VSS bootsw
xrin_n SRC_N REF_N SUB_IN AVDD_GATED AVDD VSS bootsw
xrres_p SRC_P REF_P SUB_RES AVDD_GATED AVDD VSS bootsw
xrres_n SRC_N REF_N SUB_RES AVDD_GATED AVDD VSS bootsw
xrpark_p REF_P ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xrpark_n REF_N ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xrwire_p REF_P VSS cparasitic C=15f
xrwire_n REF_N VSS cparasitic C=15f

* comparators at +Vref/4 and -Vref/4
* A static preamp in front of each StrongARM keeps the strobe's gate charge off
* the mux nodes. Drawn through the mux switches' on-resistance, that charge set
* most of the threshold spread. Each preamp pair compares an input with the tap
* of the same sign, so that both pairs run balanced at the trip.
xpre_hi CMP_P CMP_N REF_P REF_N PRE_HI_P PRE_HI_N AVDD_GATED VSS preamp
xhi PRE_HI_P PRE_HI_N STB HI HI_B AVDD_GATED VSS strongarm_small
xpre_lo CMP_N CMP_P REF_P REF_N PRE_LO_P PRE_LO_N AVDD_GATED VSS preamp
xlo PRE_LO_P PRE_LO_N STB LO LO_B AVDD_GATED VSS strongarm_small

* The decisions drive the switch drivers' logic, so they are parked when the comparators lose
* their supply.
xpark_hi HI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpark_lo LO ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
