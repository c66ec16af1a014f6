* comparator pair: thresholds through the mux and ladder, decision time at 1 mV
.include spice/subadc.sp

.param vcm=0.6 ideal=0.13 span=40m
.param test_hi=0.13 test_lo=-0.13 mode=0 center=0.13

* SUPPLIES AND REFERENCES
* Each pair under test has its own reference sources, so that neither ladder loads the other's.
vavdd avdd 0 {vdd}
vrefpa refpa_s 0 0.86
rrefpa refpa_s refpa 50
vrefna refna_s 0 0.34
rrefna refna_s refna 50
vrefpb refpb_s 0 0.86
rrefpb refpb_s refpb 50
vrefnb refnb_s 0 0.34
rrefnb refnb_s refnb 50
ven en_s 0 {vdd}
ren en_s en 50

* STROBE AND MUX
* Strobes at 10.25 ns + k 25 ns. The mux opens 0.5 ns after each strobe and closes again 1 ns
* later, as the next phase would.
vstb stb_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 5n 25n)
rstb stb_s stb 50
vsubin subin_s 0 pulse(0 {vdd} 11.5n 0.5n 0.5n 23.5n 25n)
rsubin subin_s subin 50
vsubres subres_s 0 0
rsubres subres_s subres 50
vop op_s 0 {vcm}
rop op_s op 50
von on_s 0 {vcm}
ron on_s on 50

* INPUTS
* Threshold mode: two strobes 40 mV on the far side set each comparator's last decision
* against the trip (HI to 0, LO to 1), then the third strobe sees the test level.
* Decision mode: HI sees the same presets, then 1 mV above the trip, then 20 mV below.
* The presets must match, since the trip of a mismatch sample can move by more than
* 1 mV with the input level at the strobes before it.
vda vda 0 pwl(0 {ideal - span} 41n {ideal - span}
+ 41.5n {mode > 0 ? center + 1m : test_hi} 66n {mode > 0 ? center + 1m : test_hi}
+ 66.5n {mode > 0 ? center - 20m : test_hi})
vdb vdb 0 pwl(0 {-ideal - span} 41n {-ideal - span} 41.5n {test_lo})
bvpa inpa_s 0 v = {vcm} + v(vda) / 2
bvna inna_s 0 v = {vcm} - v(vda) / 2
bvpb inpb_s 0 v = {vcm} + v(vdb) / 2
bvnb innb_s 0 v = {vcm} - v(vdb) / 2
rinpa inpa_s inpa 50
rinna inna_s inna 50
rinpb inpb_s inpb 50
rinnb innb_s innb 50

xhi_dut inpa inna op on refpa refna subin subres stb en 0 hi hi_lo avdd avdd 0 subadc
xlo_dut inpb innb op on refpb refnb subin subres stb en 0 lo_hi lo avdd avdd 0 subadc

* NEXT STAGE
chi hi 0 10f
chilo hi_lo 0 10f
clohi lo_hi 0 10f
clo lo 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save hi lo stb refpa refna refpb refnb i(vavdd)

* THRESHOLDS BY BISECTION
* Each variable holds a bound; vectors do not outlive their plot.
set hi_below = 0.09
set hi_above = 0.17
set lo_below = -0.17
set lo_above = -0.09
repeat 10
  let try_hi = ($hi_below + $hi_above) / 2
  let try_lo = ($lo_below + $lo_above) / 2
  alterparam test_hi = $&try_hi
  alterparam test_lo = $&try_lo
  reset
  tran 0.25n 70n 0 1n
  meas tran hi_at find v(hi) at=69n
  meas tran lo_at find v(lo) at=69n
  if hi_at > 0.6
    set hi_above = "$&try_hi"
  else
    set hi_below = "$&try_hi"
  end
  if lo_at < 0.6
    set lo_above = "$&try_lo"
  else
    set lo_below = "$&try_lo"
  end
end
meas tran vrefa avg v(refpa) from=5n to=69n
meas tran vrefna_avg avg v(refna) from=5n to=69n
let quarter = (vrefa - vrefna_avg) / 4
let thr_hi = ($hi_below + $hi_above) / 2
let thr_lo = ($lo_below + $lo_above) / 2
let err_hi = thr_hi - quarter
let err_lo = thr_lo + quarter
let thr_err = abs(err_hi)
if abs(err_lo) > thr_err
  let thr_err = abs(err_lo)
end

* Bounds that never moved mean the trip lies outside the search.
let edge = 0
if abs($hi_below - 0.09) < 1u
  let edge = 1
end
if abs($hi_above - 0.17) < 1u
  let edge = 1
end
if abs($lo_below + 0.17) < 1u
  let edge = 1
end
if abs($lo_above + 0.09) < 1u
  let edge = 1
end
if edge > 0
  let err_hi = 1
  let err_lo = 1
  let thr_err = 1
end
let thr_hi_mv = thr_hi * 1000
let thr_lo_mv = thr_lo * 1000
let err_hi_mv = err_hi * 1000
let err_lo_mv = err_lo * 1000
let thr_err_mv = thr_err * 1000
let quarter_mv = quarter * 1000
echo "quarter_mv = $&quarter_mv"
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "thr_hi_err_mv = $&err_hi_mv"
echo "thr_lo_err_mv = $&err_lo_mv"
echo "thr_err_mv = $&thr_err_mv"

* DECISION AT 1 MV OVERDRIVE
* The third strobe sees 1 mV above the rising trip point after a 0 decision. The fourth
* comes from 20 mV below and only checks that HI returns.
alterparam mode = 1
alterparam center = $&thr_hi
reset
tran 0.01n 95n
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(stb) val=0.6 rise=3 targ v(hi) val=0.6 rise=1 td=55n
meas tran t_fall trig v(stb) val=0.6 rise=4 targ v(hi) val=0.6 fall=1 td=80n
meas tran iavg avg i(vavdd) from=75n to=84n
let t_dec = t_rise
if t_rise < 0
  let t_dec = 1
end
if t_fall < 0
  let t_dec = 1
end
let t_dec_ns = t_dec * 1e9
let t_fall_ns = t_fall * 1e9
let i_pre_ua = -iavg * 1e6
echo "t_dec_ns = $&t_dec_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "i_pre_ua = $&i_pre_ua"
.endc
.end
