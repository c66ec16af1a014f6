bias_beta start-up after enable and after a slow supply ramp, with the cells' own bias loads
.include spice/kayshape_ana.sp

.options method=gear reltol=1e-4

* BIAS LOADS
* Copies of the devices on each bias line, on the gated rail behind a real supply gate. The
* op-amp line carries the diode of opamp_fc and the gates of its mirrors and of the CMFB's (the
* tail, both output sources and nine 25 um branches), 1725 um at L = 0.5 um; their drains go to
* VSS so that the rail carries the mirrored current too. The loop line carries the cascoded
* diode of gm_deg and the mirror gates of gm_deg, gmc_cmfb and ifb_cell, 344 um at L = 1 um.
* The pull-ups that hold each line at the gated rail while EN is low are copied as well.
.subckt bias_loads ib_opa ib_dsm en enb avdd vss
xgate_mdac enb avdd avdd_mdac vss supply_gate fingers={fingers_mdac}
xgate_loop enb avdd avdd_loop vss supply_gate fingers={fingers_loop}
xopa_diode ib_opa ib_opa avdd_mdac avdd_mdac sg13_lv_pmos w=25u l=0.5u ng=1 m=1
xopa_mirror vss ib_opa avdd_mdac avdd_mdac sg13_lv_pmos w=1725u l=0.5u ng=69 m=1
xopa_up ib_opa en avdd_mdac avdd_mdac sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdsm_diode dsm_x ib_dsm avdd_loop avdd_loop sg13_lv_pmos w=32u l=1u ng=4 m=1
xdsm_cascode ib_dsm vss dsm_x avdd_loop sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xdsm_mirror vss ib_dsm avdd_loop avdd_loop sg13_lv_pmos w=344u l=1u ng=43 m=1
xdsm_up ib_dsm en avdd_loop avdd_loop sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends bias_loads

* ENABLE STEP
* The supply is up; EN rises at 1 us and ENB falls with it.
Vdd_en avdd_en 0 {vdd}
Vload_en avdd_en_load 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.0005u {dvdd})
Ren en_src en_step 50
Venb enb_src 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
Renb enb_src enb_step 50
Xstep en_step opa_en dsm_en vcmi_en avdd_en 0 bias_beta
Vopa_en opa_en_load opa_en 0
Vdsm_en dsm_en_load dsm_en 0
Xload_en opa_en_load dsm_en_load en_step enb_step avdd_en_load 0 bias_loads
* 5 uA drawn from VCMI once it has settled gives its output resistance.
Ivcmi vcmi_en 0 pwl(0 0 2.2u 0 2.21u 5u)

* SUPPLY RAMP
* Both supplies rise from zero over the ramp with EN tied high, so EN follows them.
Vdd_ramp avdd_ramp 0 pwl(0 0 1u 0 101u {vdd})
Ren_ramp avdd_ramp en_ramp 50
Venb_ramp enb_ramp 0 0
Xramp en_ramp opa_ramp dsm_ramp vcmi_ramp avdd_ramp 0 bias_beta
Vopa_ramp opa_ramp_load opa_ramp 0
Vdsm_ramp dsm_ramp_load dsm_ramp 0
Xload_ramp opa_ramp_load dsm_ramp_load en_ramp enb_ramp avdd_ramp 0 bias_loads

* ENABLE LOW
Vdd_off avdd_off 0 {vdd}
Vload_off avdd_off_load 0 {vdd}
Ven_off en_off_src 0 0
Ren_off en_off_src en_off 50
Venb_off enb_off_src 0 {vdd}
Renb_off enb_off_src enb_off 50
Xoff en_off opa_off dsm_off vcmi_off avdd_off 0 bias_beta
Xload_off opa_off dsm_off en_off enb_off avdd_off_load 0 bias_loads

.control
set num_threads=1
save i(Vopa_en) i(Vdsm_en) i(Vopa_ramp) i(Vdsm_ramp) i(Vdd_en) i(Vdd_off) vcmi_en vcmi_ramp
tran 2n 104u 0 5n

* FINAL VALUES
* The ramp ends at 101 us.
let t_ramp = 101u
let t_end = 104u
meas tran opa_final avg i(Vopa_en) from=2.9u to=3u
meas tran dsm_final avg i(Vdsm_en) from=2.9u to=3u
meas tran opa_ramp_final avg i(Vopa_ramp) from=103.9u to=104u
meas tran dsm_ramp_final avg i(Vdsm_ramp) from=103.9u to=104u

* SETTLING
* The last time each current leaves the 2 % band around its final value. A current that never
* settles, or a bias that never starts, counts as settling at the end of its window.
let settle_opa = 3u
let settle_dsm = 3u
let settle_opa_ramp = t_end
let settle_dsm_ramp = t_end
let dev_opa = abs(i(Vopa_en)/opa_final - 1)
let dev_dsm = abs(i(Vdsm_en)/dsm_final - 1)
let dev_opa_ramp = abs(i(Vopa_ramp)/opa_ramp_final - 1)
let dev_dsm_ramp = abs(i(Vdsm_ramp)/dsm_ramp_final - 1)
meas tran settle_opa when dev_opa=0.02 cross=last from=1u to=3u
meas tran settle_dsm when dev_dsm=0.02 cross=last from=1u to=3u
meas tran settle_opa_ramp when dev_opa_ramp=0.02 cross=last from=1u
meas tran settle_dsm_ramp when dev_dsm_ramp=0.02 cross=last from=1u
let start_enable_ns = (settle_opa - 1.00025e-6)*1e9
if settle_dsm > settle_opa
  let start_enable_ns = (settle_dsm - 1.00025e-6)*1e9
end
* A bias that has settled before the supply reaches its final value starts at 0 ns.
let start_ramp_ns = (settle_opa_ramp - t_ramp)*1e9
if settle_dsm_ramp > settle_opa_ramp
  let start_ramp_ns = (settle_dsm_ramp - t_ramp)*1e9
end
if start_ramp_ns < 0
  let start_ramp_ns = 0
end
let start_ns = start_enable_ns
if start_ramp_ns > start_enable_ns
  let start_ns = start_ramp_ns
end
if opa_final < 1e-6 | dsm_final < 1e-6 | opa_ramp_final < 1e-6 | dsm_ramp_final < 1e-6
  let start_ns = 3000
end

* VCMI
meas tran vcmi_v avg v(vcmi_en) from=2.1u to=2.2u
meas tran vcmi_loaded avg v(vcmi_en) from=2.9u to=3u
let vcmi_rout_ohm = (vcmi_v - vcmi_loaded)/5e-6
let vcmi_dev = abs(v(vcmi_en) - vcmi_v)
let vcmi_settle = 2.2u
meas tran vcmi_settle when vcmi_dev=3e-3 cross=last from=1u to=2.2u
let vcmi_start_ns = (vcmi_settle - 1.00025e-6)*1e9

* SUPPLY CURRENT
* The loads have their own supply, so the 20 uA they pass is added back.
meas tran iavdd_on avg i(Vdd_en) from=2.1u to=2.2u
meas tran iavdd_off avg i(Vdd_off) from=2.9u to=3u
let ib_opa_ua = opa_final*1e6
let ib_dsm_ua = dsm_final*1e6
let iavdd_ua = -iavdd_on*1e6 + ib_opa_ua + ib_dsm_ua
let iavdd_total_ua = -iavdd_on*1e6
let off_na = -iavdd_off*1e9

echo "start_ns = $&start_ns"
echo "start_enable_ns = $&start_enable_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "ib_opa_ua = $&ib_opa_ua"
echo "ib_dsm_ua = $&ib_dsm_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_rout_ohm = $&vcmi_rout_ohm"
echo "vcmi_start_ns = $&vcmi_start_ns"
echo "iavdd_ua = $&iavdd_ua"
echo "off_na = $&off_na"
.endc

.end
