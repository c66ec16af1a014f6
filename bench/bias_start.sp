bias_beta start-up after enable and after a supply ramp

.options method=gear reltol=1e-4

* ENABLE STEP
Vdd_en avdd_en 0 {vdd}
Vload_en avdd_en_load 0 {vdd}
Ven en_src 0 pwl(0 0 100n 0 100.5n {dvdd})
Ren en_src en_step 50
Xstep en_step opa_en dsm_en vcmi_en avdd_en 0 bias_beta
Xopa_en diode_opa_en diode_opa_en avdd_en_load avdd_en_load sg13_lv_pmos w=4u l=1u ng=1 m=1
Vopa_en diode_opa_en opa_en 0
Xdsm_en diode_dsm_en diode_dsm_en avdd_en_load avdd_en_load sg13_lv_pmos w=4u l=1u ng=1 m=1
Vdsm_en diode_dsm_en dsm_en 0
* 5 uA drawn from VCMI once it has settled gives its output resistance.
Ivcmi vcmi_en 0 pwl(0 0 1.2u 0 1.21u 5u)

* SUPPLY RAMP
Vdd_ramp avdd_ramp 0 pwl(0 0 100n 0 300n {vdd})
Ven_ramp en_ramp_src 0 {dvdd}
Ren_ramp en_ramp_src en_ramp 50
Xramp en_ramp opa_ramp dsm_ramp vcmi_ramp avdd_ramp 0 bias_beta
Xopa_ramp diode_opa_ramp diode_opa_ramp avdd_ramp avdd_ramp sg13_lv_pmos w=4u l=1u ng=1 m=1
Vopa_ramp diode_opa_ramp opa_ramp 0
Xdsm_ramp diode_dsm_ramp diode_dsm_ramp avdd_ramp avdd_ramp sg13_lv_pmos w=4u l=1u ng=1 m=1
Vdsm_ramp diode_dsm_ramp dsm_ramp 0

* ENABLE LOW
Vdd_off avdd_off 0 {vdd}
Ven_off en_off_src 0 0
Ren_off en_off_src en_off 50
Xoff en_off opa_off dsm_off vcmi_off avdd_off 0 bias_beta
Xopa_off opa_off opa_off avdd_off avdd_off sg13_lv_pmos w=4u l=1u ng=1 m=1
Xdsm_off dsm_off dsm_off avdd_off avdd_off sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
save i(Vopa_en) i(Vdsm_en) i(Vopa_ramp) i(Vdsm_ramp) i(Vdd_en) i(Vdd_off) vcmi_en vcmi_ramp
tran 1n 2u

* FINAL VALUES
meas tran opa_final avg i(Vopa_en) from=1.9u to=2u
meas tran dsm_final avg i(Vdsm_en) from=1.9u to=2u
meas tran opa_ramp_final avg i(Vopa_ramp) from=1.9u to=2u
meas tran dsm_ramp_final avg i(Vdsm_ramp) from=1.9u to=2u

* SETTLING
* The last time each current leaves the 2 % band around its final value. A current that never
* settles, or a bias that never starts, counts as settling at the end of the run.
let settle_opa = 2u
let settle_dsm = 2u
let settle_opa_ramp = 2u
let settle_dsm_ramp = 2u
let dev_opa = abs(i(Vopa_en)/opa_final - 1)
let dev_dsm = abs(i(Vdsm_en)/dsm_final - 1)
let dev_opa_ramp = abs(i(Vopa_ramp)/opa_ramp_final - 1)
let dev_dsm_ramp = abs(i(Vdsm_ramp)/dsm_ramp_final - 1)
meas tran settle_opa when dev_opa=0.02 cross=last
meas tran settle_dsm when dev_dsm=0.02 cross=last
meas tran settle_opa_ramp when dev_opa_ramp=0.02 cross=last
meas tran settle_dsm_ramp when dev_dsm_ramp=0.02 cross=last
let start_enable_ns = (vecmax(settle_opa) - 100.25e-9)*1e9
if settle_dsm > settle_opa
  let start_enable_ns = (settle_dsm - 100.25e-9)*1e9
end
let start_ramp_ns = (settle_opa_ramp - 300e-9)*1e9
if settle_dsm_ramp > settle_opa_ramp
  let start_ramp_ns = (settle_dsm_ramp - 300e-9)*1e9
end
let start_ns = start_enable_ns
if start_ramp_ns > start_enable_ns
  let start_ns = start_ramp_ns
end
if opa_final < 1e-6 | dsm_final < 1e-6 | opa_ramp_final < 1e-6 | dsm_ramp_final < 1e-6
  let start_ns = 2000
end

* VCMI
meas tran vcmi_v avg v(vcmi_en) from=1.1u to=1.2u
meas tran vcmi_loaded avg v(vcmi_en) from=1.9u to=2u
let vcmi_rout_ohm = (vcmi_v - vcmi_loaded)/5e-6
let vcmi_dev = abs(v(vcmi_en) - vcmi_v)
let vcmi_settle = 1.2u
meas tran vcmi_settle when vcmi_dev=3e-3 cross=last to=1.2u
let vcmi_start_ns = (vcmi_settle - 100.25e-9)*1e9

* SUPPLY CURRENT
* The loads have their own supply, so the 20 uA they pass is added back.
meas tran iavdd_on avg i(Vdd_en) from=1.1u to=1.2u
meas tran iavdd_off avg i(Vdd_off) from=1.9u to=2u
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
