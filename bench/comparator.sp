* comparator pair: thresholds through the mux and ladder, decision time at 1 mV
.include spice/subadc.sp

.param mode=0 center=0.13 vcm=0.6
.param span=35m ideal=0.13

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vrefp refp_s 0 0.86
rrefp refp_s refp 50
vrefn refn_s 0 0.34
rrefn refn_s refn 50
ven en_s 0 {vdd}
ren en_s en 50

* STROBE AND MUX
* Strobes every 25 ns at 10.25 ns + k 25 ns (50 %). The mux opens 0.5 ns after
* each strobe and closes again 1 ns later, as the next phase would.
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

* INPUT
* mode 0: 1 mV per strobe through the LO window, then through the HI window
* mode 1: 0.1 mV per strobe over +-1.5 mV about center
* mode 2: 20 mV below center, then 1 mV above it, alternating
* Modes 1 and 2 start 20 mV low so that HI starts from 0, because the pair has
* a few mV of hysteresis and the trip point depends on the last decision.
vcoarse coarse 0 pwl(0 {-ideal-span} 0.1u {-ideal-span} 1.85u {-ideal+span} 1.87u {-ideal+span}
+ 1.88u {ideal-span} 1.95u {ideal-span} 3.7u {ideal+span})
vfine fine 0 pwl(0 {center-20m} 0.1u {center-20m} 0.11u {center-1.5m} 0.86u {center+1.5m})
vsquare square 0 pulse({center-20m} {center+1m} 22n 0.5n 0.5n 24.5n 50n)
bvd vd 0 v = {mode} == 0 ? v(coarse) : ({mode} == 1 ? v(fine) : v(square))
bvp inp_s 0 v = {vcm} + v(vd) / 2
bvn inn_s 0 v = {vcm} - v(vd) / 2
rinp inp_s inp 50
rinn inn_s inn 50

xdut inp inn op on refp refn subin subres stb en 0 hi lo avdd avdd 0 subadc

* NEXT STAGE
chi hi 0 10f
clo lo 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save hi lo stb inp inn refp refn i(vavdd)
let fail = 0

* COARSE THRESHOLDS
tran 0.25n 3.7u
let vdin = v(inp) - v(inn)
let t_lo = -1
let t_hi = -1
meas tran t_lo when v(lo)=0.6 fall=1 from=0.11u to=1.86u
meas tran t_hi when v(hi)=0.6 rise=1 from=1.96u to=3.7u
meas tran vref avg v(refp) from=0.1u to=3.7u
meas tran vrefn avg v(refn) from=0.1u to=3.7u
if t_lo < 0
  let fail = 1
  let t_lo = 0.5u
end
if t_hi < 0
  let fail = 1
  let t_hi = 2.5u
end
* The input steps 1 mV per strobe, so a threshold lies half a step below the
* input of the first strobe that trips.
let ts_lo = 10.25n + floor((t_lo - 10.25n) / 25n) * 25n + 0.5n
let ts_hi = 10.25n + floor((t_hi - 10.25n) / 25n) * 25n + 0.5n
meas tran vd_lo find vdin at=ts_lo
meas tran vd_hi find vdin at=ts_hi
let thr_lo = vd_lo - 0.5m
let thr_hi = vd_hi - 0.5m
let quarter = (vref - vrefn) / 4
let err_lo = abs(thr_lo + quarter)
let err_hi = abs(thr_hi - quarter)
let thr_err = err_lo
if err_hi > err_lo
  let thr_err = err_hi
end
if fail > 0
  let thr_err = 1
end
let thr_hi_mv = thr_hi * 1000
let thr_lo_mv = thr_lo * 1000
let thr_err_mv = thr_err * 1000
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "thr_err_mv = $&thr_err_mv"

* FINE HI THRESHOLD
let coarse_hi = thr_hi
alterparam mode=1
alterparam center=$&coarse_hi
reset
tran 0.25n 0.9u
let vdin = v(inp) - v(inn)
let t_fine = -1
meas tran t_fine when v(hi)=0.6 rise=1 from=0.12u to=0.9u
set fine_ok = 1
if t_fine < 0
  set fine_ok = 0
  let t_fine = 0.5u
end
let ts_fine = 10.25n + floor((t_fine - 10.25n) / 25n) * 25n + 0.5n
meas tran vd_fine find vdin at=ts_fine
let thr_fine = vd_fine - 0.05m
if $fine_ok < 1
  let thr_fine = coarse_hi
end
let thr_fine_mv = thr_fine * 1000
echo "thr_hi_fine_mv = $&thr_fine_mv"

* DECISION AT 1 MV OVERDRIVE
* Strobe 9 sees 1 mV above the rising trip point after a 0 decision. The fall
* comes from 20 mV below and is only a check that HI returns.
alterparam mode=2
alterparam center=$&thr_fine
reset
tran 0.01n 300n
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(stb) val=0.6 rise=1 td=220n targ v(hi) val=0.6 rise=1 td=220n
meas tran t_fall trig v(stb) val=0.6 rise=1 td=250n targ v(hi) val=0.6 fall=1 td=250n
meas tran hi_one find v(hi) at=255n
meas tran hi_zero find v(hi) at=280n
meas tran iavg avg i(vavdd) from=270n to=284n
let t_dec = t_rise
if t_rise < 0
  let t_dec = 1
end
if t_fall < 0
  let t_dec = 1
end
if $fine_ok < 1
  let t_dec = 1
end
let t_dec_ns = t_dec * 1e9
let t_rise_ns = t_rise * 1e9
let t_fall_ns = t_fall * 1e9
let i_pre_ua = -iavg * 1e6
echo "t_dec_ns = $&t_dec_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "hi_one_v = $&hi_one"
echo "hi_zero_v = $&hi_zero"
echo "i_pre_ua = $&i_pre_ua"
.endc
.end
