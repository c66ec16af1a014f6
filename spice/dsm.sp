* RESIDUE LOOP: HOLD, GM-C INTEGRATOR, SWITCHED-CURRENT FEEDBACK, LOOP COMPARATOR
.subckt dsm OUTP OUTN VREFP VCM IB_DSM EN ENB HS0 HS1 HG0 HG1 INT_RST LSTB DS_BIT
+ AVDD_GATED AVDD VSS

* hold capacitors, 0.6 pF per side
xs0p OUTP H0P HS0 AVDD_GATED AVDD VSS bootsw
xs0n OUTN H0N HS0 AVDD_GATED AVDD VSS bootsw
xs1p OUTP H1P HS1 AVDD_GATED AVDD VSS bootsw
xs1n OUTN H1N HS1 AVDD_GATED AVDD VSS bootsw
xh0p H0P VSS cap_cmim w=20u l=20u m=1
xh0n H0N VSS cap_cmim w=20u l=20u m=1
xh1p H1P VSS cap_cmim w=20u l=20u m=1
xh1n H1N VSS cap_cmim w=20u l=20u m=1

* hold select
* The Gm input keeps the last frame's level on about 40 fF, so each swap shares
* charge with H and moves the input by about 6 % of the step between residues.
* Both sides are held nodes, so these are transmission gates: a bootstrapped switch
* dumps its capacitor's bottom plate on its A side at every turn-on.
xg0p H0P GIP HG0 HG0B AVDD_GATED VSS tgate
xg0n H0N GIN HG0 HG0B AVDD_GATED VSS tgate
xg1p H1P GIP HG1 HG1B AVDD_GATED VSS tgate
xg1n H1N GIN HG1 HG1B AVDD_GATED VSS tgate
xi0p HG0B HG0 AVDD_GATED AVDD_GATED sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xi0n HG0B HG0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xi1p HG1B HG1 AVDD_GATED AVDD_GATED sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xi1n HG1B HG1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xwgp GIP VSS cparasitic C=10f
xwgn GIN VSS cparasitic C=10f

* integrator, 1.6 pF per side
xgm GIP GIN INTP INTN CMFB IB_DSM VBN_DSM EN AVDD_GATED VSS gm_deg
xcm INTP INTN VCM CMFB IB_DSM EN AVDD_GATED VSS gmc_cmfb
xfb VREFP VCM DS_BIT INTP INTN IB_DSM VBN_DSM EN AVDD_GATED AVDD VSS ifb_cell
xcip INTP VSS cap_cmim w=32.5u l=32.5u m=1
xcin INTN VSS cap_cmim w=32.5u l=32.5u m=1
xwip INTP VSS cparasitic C=20f
xwin INTN VSS cparasitic C=20f
xrst INTP INTN INT_RST AVDD_GATED AVDD VSS bootsw

* loop comparator, threshold zero
xlc INTP INTN VCM VCM LSTB DS_BIT DS_BITB AVDD_GATED VSS strongarm

* PARKS
* With EN low these hold the loop's nodes at VSS, where every stack below them is off. The
* comparator's output is parked too, since its buffer loses its supply and the bit drives
* the feedback swap and the logic. Minimum devices: they only hold idle nodes.
xpip INTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpin INTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpgp GIP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpgn GIN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpbit DS_BIT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
