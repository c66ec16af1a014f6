* kayshape powered down: AVDD current with EN low, CLK running, stopped high and stopped low
.include spice/mdac.sp
.include spice/mdac_core.sp
.include spice/subadc.sp
.include spice/dsm.sp
.include spice/kayshape_ana.sp

* SUPPLIES AND REFERENCES
* Everything rises from zero over 5 ns. The switch drivers' latches have no unique DC state,
* and at ss_cold the operating point at full supply fails.
vavdd avdd 0 pwl(0 0 5n {vdd})
vdvdd dvdd 0 pwl(0 0 5n {dvdd})
vrefp refp_src 0 pwl(0 0 5n 0.86)
rrefp refp_src vrefp 50
vrefn refn_src 0 pwl(0 0 5n 0.34)
rrefn refn_src vrefn 50
vvcm vcm_src 0 pwl(0 0 5n 0.6)
rvcm vcm_src vcm 50
vinp inp_src 0 pwl(0 0 5n 0.8)
rinp inp_src inp 50
vinn inn_src 0 pwl(0 0 5n 0.4)
rinn inn_src inn 50
ven en_src 0 0
ren en_src en 50

* CLOCK
* Runs until 2 us, stays high until 4 us, then low until 6 us.
vclk clk_src 0 pwl(
+ 0n 0 0.5n {dvdd} 25n {dvdd} 25.5n 0 50n 0 50.5n {dvdd} 75n {dvdd} 75.5n 0
+ 100n 0 100.5n {dvdd} 125n {dvdd} 125.5n 0 150n 0 150.5n {dvdd} 175n {dvdd} 175.5n 0
+ 200n 0 200.5n {dvdd} 225n {dvdd} 225.5n 0 250n 0 250.5n {dvdd} 275n {dvdd} 275.5n 0
+ 300n 0 300.5n {dvdd} 325n {dvdd} 325.5n 0 350n 0 350.5n {dvdd} 375n {dvdd} 375.5n 0
+ 400n 0 400.5n {dvdd} 425n {dvdd} 425.5n 0 450n 0 450.5n {dvdd} 475n {dvdd} 475.5n 0
+ 500n 0 500.5n {dvdd} 525n {dvdd} 525.5n 0 550n 0 550.5n {dvdd} 575n {dvdd} 575.5n 0
+ 600n 0 600.5n {dvdd} 625n {dvdd} 625.5n 0 650n 0 650.5n {dvdd} 675n {dvdd} 675.5n 0
+ 700n 0 700.5n {dvdd} 725n {dvdd} 725.5n 0 750n 0 750.5n {dvdd} 775n {dvdd} 775.5n 0
+ 800n 0 800.5n {dvdd} 825n {dvdd} 825.5n 0 850n 0 850.5n {dvdd} 875n {dvdd} 875.5n 0
+ 900n 0 900.5n {dvdd} 925n {dvdd} 925.5n 0 950n 0 950.5n {dvdd} 975n {dvdd} 975.5n 0
+ 1000n 0 1000.5n {dvdd} 1025n {dvdd} 1025.5n 0 1050n 0 1050.5n {dvdd} 1075n {dvdd} 1075.5n 0
+ 1100n 0 1100.5n {dvdd} 1125n {dvdd} 1125.5n 0 1150n 0 1150.5n {dvdd} 1175n {dvdd} 1175.5n 0
+ 1200n 0 1200.5n {dvdd} 1225n {dvdd} 1225.5n 0 1250n 0 1250.5n {dvdd} 1275n {dvdd} 1275.5n 0
+ 1300n 0 1300.5n {dvdd} 1325n {dvdd} 1325.5n 0 1350n 0 1350.5n {dvdd} 1375n {dvdd} 1375.5n 0
+ 1400n 0 1400.5n {dvdd} 1425n {dvdd} 1425.5n 0 1450n 0 1450.5n {dvdd} 1475n {dvdd} 1475.5n 0
+ 1500n 0 1500.5n {dvdd} 1525n {dvdd} 1525.5n 0 1550n 0 1550.5n {dvdd} 1575n {dvdd} 1575.5n 0
+ 1600n 0 1600.5n {dvdd} 1625n {dvdd} 1625.5n 0 1650n 0 1650.5n {dvdd} 1675n {dvdd} 1675.5n 0
+ 1700n 0 1700.5n {dvdd} 1725n {dvdd} 1725.5n 0 1750n 0 1750.5n {dvdd} 1775n {dvdd} 1775.5n 0
+ 1800n 0 1800.5n {dvdd} 1825n {dvdd} 1825.5n 0 1850n 0 1850.5n {dvdd} 1875n {dvdd} 1875.5n 0
+ 1900n 0 1900.5n {dvdd} 1925n {dvdd} 1925.5n 0 1950n 0 1950.5n {dvdd} 1975n {dvdd} 1975.5n 0
+ 2000n 0 2000.5n {dvdd} 4000n {dvdd} 4000.5n 0 6000n 0)
rclk clk_src clk 50

* SEQUENCER IN RESET
* With EN low the sequencer holds RESET_A, RESET_B, RESET_OPAMP and RESET_INT in both halves.
vrole0 role0 0 0
vrole1 role1 0 0
vrole2 role2 0 0
vrole3 role3 0 0
vrole4 role4 0 0
vrole5 role5 0 0
vrole6 role6 0 {dvdd}
vrole7 role7 0 {dvdd}
vrole8 role8 0 0
vrole9 role9 0 0
vrole10 role10 0 0
vrole11 role11 0 0
vrole12 role12 0 {dvdd}
vrole13 role13 0 {dvdd}
vrole14 role14 0 {dvdd}
vrole15 role15 0 {dvdd}
vrole16 role16 0 0
vrole17 role17 0 0
vrole18 role18 0 0
vrole19 role19 0 0
vrole20 role20 0 0
vrole21 role21 0 0
vrole22 role22 0 0
vrole23 role23 0 0
vrole24 role24 0 {dvdd}
vrole25 role25 0 {dvdd}

xadc avdd dvdd 0 inp inn vrefp vrefn vcm clk en
+ role0 role1 role2 role3 role4 role5 role6 role7 role8 role9 role10 role11 role12
+ role13 role14 role15 role16 role17 role18 role19 role20 role21 role22 role23 role24 role25
+ cmp_hi0 cmp_hi1 cmp_lo0 cmp_lo1 ds_bit kayshape_ana

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm) i(vinp) i(vinn)
save @n.xadc.xgate_mdac.xheader.nsg13_hv_pmos[ids] @n.xadc.xgate_sub.xheader.nsg13_hv_pmos[ids]
save @n.xadc.xgate_loop.xheader.nsg13_hv_pmos[ids]
tran 10n 6u

* AVDD IN EACH CLOCK STATE
meas tran ia_run avg i(vavdd) from=1u to=2u
meas tran ia_high avg i(vavdd) from=3u to=4u
meas tran ia_low avg i(vavdd) from=5u to=6u
let worst = max(-ia_run, max(-ia_high, -ia_low))
let run_na = -ia_run * 1e9
let high_na = -ia_high * 1e9
let low_na = -ia_low * 1e9
let worst_na = worst * 1e9

* DVDD
meas tran id_run avg i(vdvdd) from=1u to=2u
meas tran id_high avg i(vdvdd) from=3u to=4u
meas tran id_low avg i(vdvdd) from=5u to=6u
let dvdd_worst_na = max(-id_run, max(-id_high, -id_low)) * 1e9

* AVDD BY RAIL, CLOCK STOPPED LOW
* Each gated rail is the current through its supply gate; the rest is drawn from live AVDD by
* the bias, the bootstrapped switches' gate hold, the reference switch wells and ENB.
meas tran ig_mdac avg @n.xadc.xgate_mdac.xheader.nsg13_hv_pmos[ids] from=5u to=6u
meas tran ig_sub avg @n.xadc.xgate_sub.xheader.nsg13_hv_pmos[ids] from=5u to=6u
meas tran ig_loop avg @n.xadc.xgate_loop.xheader.nsg13_hv_pmos[ids] from=5u to=6u
let mdac_na = abs(ig_mdac) * 1e9
let sub_na = abs(ig_sub) * 1e9
let loop_na = abs(ig_loop) * 1e9
let live_na = low_na - mdac_na - sub_na - loop_na

* REFERENCES AND INPUT, CLOCK STOPPED LOW
meas tran ir_p avg i(vrefp) from=5u to=6u
meas tran ir_n avg i(vrefn) from=5u to=6u
meas tran ir_cm avg i(vvcm) from=5u to=6u
meas tran ii_p avg i(vinp) from=5u to=6u
meas tran ii_n avg i(vinn) from=5u to=6u
let refp_na = -ir_p * 1e9
let refn_na = -ir_n * 1e9
let vcm_na = -ir_cm * 1e9
let inp_na = -ii_p * 1e9
let inn_na = -ii_n * 1e9

echo "iavdd_clk_running_na = $&run_na"
echo "iavdd_clk_high_na = $&high_na"
echo "iavdd_clk_low_na = $&low_na"
echo "iavdd_gated_mdac_na = $&mdac_na"
echo "iavdd_gated_sub_na = $&sub_na"
echo "iavdd_gated_loop_na = $&loop_na"
echo "iavdd_live_na = $&live_na"
echo "iref_p_na = $&refp_na"
echo "iref_n_na = $&refn_na"
echo "ivcm_na = $&vcm_na"
echo "iinp_na = $&inp_na"
echo "iinn_na = $&inn_na"
echo "idvdd_na = $&dvdd_worst_na"
echo "iavdd_na = $&worst_na"
.endc
.end
