* COMPARATOR PAIR AND INPUT MUX
.subckt subadc INP INN OUTP OUTN VREFP VREFN SUB_IN SUB_RES STB EN HI LO AVDD VSS

* input and residue mux
xin_p INP CMP_P SUB_IN AVDD VSS bootsw
xin_n INN CMP_N SUB_IN AVDD VSS bootsw
xres_p OUTP CMP_P SUB_RES AVDD VSS bootsw
xres_n OUTN CMP_N SUB_RES AVDD VSS bootsw

* Parked at AVDD while EN is low, so the inputs never float between strobes.
xpark_p CMP_P EN AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpark_n CMP_N EN AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xwire_p CMP_P VSS cparasitic C=15f
xwire_n CMP_N VSS cparasitic C=15f

* threshold ladder, taps at 3/8 and 5/8
xr1 VREFN TAP1 VSS rppd w=4u l=19u m=1 b=0
xr2 TAP1 TAP2 VSS rppd w=4u l=19u m=1 b=0
xr3 TAP2 TAP3 VSS rppd w=4u l=19u m=1 b=0
xr4 TAP3 TAP4 VSS rppd w=4u l=19u m=1 b=0
xr5 TAP4 TAP5 VSS rppd w=4u l=19u m=1 b=0
xr6 TAP5 TAP6 VSS rppd w=4u l=19u m=1 b=0
xr7 TAP6 TAP7 VSS rppd w=4u l=19u m=1 b=0
xr8 TAP7 VREFP VSS rppd w=4u l=19u m=1 b=0
xdec3 TAP3 VSS cap_cmim w=73u l=73u m=1
xdec5 TAP5 VSS cap_cmim w=73u l=73u m=1

* REFERENCE MUX REPLICA
* The comparators see the taps through a copy of the input mux, switched by the
* same controls, parked and wired alike. The tail step and the mux turn-off then
* move both gate pairs of each StrongARM by the same common-mode step, which a
* tap capacitor alone does not.
* At the strobe each StrongARM draws more gate charge from its higher gate, so
* each tap must look like the 50 ohm input source for the first nanosecond. An
* 8 pF tap alone is stiffer and moves the thresholds out by 18 mV, a 2 pF tap
* sags for 5 ns. 46 ohm of rsil in series with 8 pF matches both, and since
* rsil falls when cold, it also follows the slower decision at ss_cold.
xsrc_p TAP5 SRC_P VSS rsil w=2u l=11u m=1 b=0
xsrc_n TAP3 SRC_N VSS rsil w=2u l=11u m=1 b=0
xrin_p SRC_P REF_P SUB_IN AVDD VSS bootsw
xrin_n SRC_N REF_N SUB_IN AVDD VSS bootsw
xrres_p SRC_P REF_P SUB_RES AVDD VSS bootsw
xrres_n SRC_N REF_N SUB_RES AVDD VSS bootsw
xrpark_p REF_P EN AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xrpark_n REF_N EN AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xrwire_p REF_P VSS cparasitic C=15f
xrwire_n REF_N VSS cparasitic C=15f

* comparators at +Vref/4 and -Vref/4
xhi CMP_P CMP_N REF_P REF_N STB HI HI_B AVDD VSS strongarm
xlo CMP_N CMP_P REF_P REF_N STB LO LO_B AVDD VSS strongarm
.ends
