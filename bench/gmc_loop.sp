* Gm-C integrator: common-mode loop margin, Gm, Gm Ro and linearity
.param vcm=0.6 vhalf=0.26 vstate=0

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 0.86
rvrefp vrefp_s vrefp 50
ven en_s 0 {vdd}
ren en_s en 50
vbit bit_s 0 {vdd}
rbit bit_s bit 50
iib ib 0 10u

* INTEGRATOR UNDER TEST
* With BIT high the feedback cell pulls -Ifb/2, which the main input cancels
* at +Vref/2. A slow servo in the bench trims the input so the output state
* sits at vstate; it is open above 1 mHz. Its gain of 1000 puts the state
* within 0.1 mV of vstate, where a gain of 1 left it short by 1 / (1 + Gm Ro).
bsrv srv 0 v = 1000 * (v(outp) - v(outn) - {vstate})
rsrv srv srvf 1e9
csrv srvf 0 1
vac acin 0 dc 0 ac 0
bip inp_s 0 v = {vcm} + {vhalf} / 2 + v(acin) / 2 - 0.5 * v(srvf)
bin inn_s 0 v = {vcm} - {vhalf} / 2 - v(acin) / 2 + 0.5 * v(srvf)
rinp inp_s inp 50
rinn inn_s inn 50
vloop avdd avdd_loop 0
xgm inp inn outp outn cmfb_rx ib vbn en avdd_loop 0 gm_deg
xcm outp outn vcm cmfb_tx ib en avdd_loop 0 gmc_cmfb
xfb vrefp vcm bit outp outn ib vbn en avdd_loop avdd_loop 0 ifb_cell
xcintp outp 0 cap_cmim w=32.5u l=32.5u m=1
xcintn outn 0 cap_cmim w=32.5u l=32.5u m=1
vck ck 0 0
xcmp outp outn vcm vcm ck dsp dsn avdd 0 strongarm

* Tian probe on the CMFB wire, x on the receiving side
vprobe cmfb_rx cmfb_tx dc 0 ac 1
iprobe 0 cmfb_rx dc 0 ac 0

* GM BY DC SWEEP, OUTPUTS HELD AT VCM
vsw sw 0 0
bibp inpb_s 0 v = {vcm} + v(sw) / 2
bibn innb_s 0 v = {vcm} - v(sw) / 2
ribp inpb_s inpb 50
ribn innb_s innb 50
* own bias, since every gm_deg carries the diode for its pin
iibb ibb 0 10u
xgmb inpb innb outpb outnb cmfb_rx ibb vbnb en avdd 0 gm_deg
voutpb outpb_s 0 {vcm}
routpb outpb_s outpb 50
voutnb outnb_s 0 {vcm}
routnb outnb_s outnb 50

.options reltol=1e-4
.control
set num_threads=1
op
let vcm_out = (v(outp) + v(outn)) / 2
let vdiff_out = v(outp) - v(outn)
let loop_supply_ua = i(vloop) * 1e6
echo "out_cm_v = $&vcm_out"
echo "out_diff_v = $&vdiff_out"
echo "loop_supply_ua = $&loop_supply_ua"

* CM LOOP
ac dec 20 1k 10g
let vx1 = v(cmfb_rx)
let ix1 = i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1k 10g
let vx2 = v(cmfb_rx)
let ix2 = i(vprobe)
let tloop = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let cm_dc_gain = tmag[0]
meas ac cm_ugf when tmag=1 fall=1
meas ac cm_ph find tph at=cm_ugf
let cm_pm_deg = 180 + cm_ph
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_dc_gain = $&cm_dc_gain"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* DIFFERENTIAL GAIN AT LOW FREQUENCY
alter @iprobe[acmag]=0
alter @vac[acmag]=1
ac dec 10 0.1 1meg
let adiff = mag(v(outp) - v(outn))
meas ac gm_ro find adiff at=1
meas ac f_unity when adiff=1 fall=1
echo "gm_ro = $&gm_ro"

* GM RO AT THE ENDS OF THE STATE SWING
* Each figure is kept in a variable, because the vectors go with their plot. Every reset
* restores the netlist's AC sources, so the CM probe is silenced again after each one.
* Left on, it added its common-mode response to adiff. At each end the least Vds - Vdsat
* in mV over the tops, fold cascodes, sinks and sink cascodes of gm_deg and ifb_cell is
* kept with the device that has it.
foreach vs -0.4 0.4
  set side = high
  if $vs < 0
    set side = low
  end
  alterparam vstate=$vs
  reset
  alter @vprobe[acmag]=0
  op
  let state = v(outp) - v(outn)
  set state_$side = "$&state"
  let margin = 1000
  foreach dev xgm.xmpg1 xgm.xmpg2 xgm.xmcg1 xgm.xmcg2 xfb.xmpr1 xfb.xmpr2 xfb.xmcr1 xfb.xmcr2
    let m = (abs(@n.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.{$dev}.nsg13_lv_pmos[vdss])) * 1000
    if m < margin
      let margin = m
      set worst = $dev
    end
  end
  foreach dev xgm.xmscp xgm.xmscn xgm.xmsxp xgm.xmsxn xgm.xmkcp xgm.xmkcn xfb.xmsfp xfb.xmsfn xfb.xmkfp xfb.xmkfn
    let m = (abs(@n.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.{$dev}.nsg13_lv_nmos[vdss])) * 1000
    if m < margin
      let margin = m
      set worst = $dev
    end
  end
  set stack_margin_$side = "$&margin"
  set stack_device_$side = $worst
  alter @vac[acmag]=1
  ac dec 10 0.1 10
  let adiff = mag(v(outp) - v(outn))
  meas ac gm_ro_end find adiff at=1
  set gm_ro_$side = "$&gm_ro_end"
end
let gm_ro_ends = $gm_ro_low
if $gm_ro_high < $gm_ro_low
  let gm_ro_ends = $gm_ro_high
end
echo "state_low_v = $state_low"
echo "state_high_v = $state_high"
echo "gm_ro_low = $gm_ro_low"
echo "gm_ro_high = $gm_ro_high"
echo "gm_ro_ends = $&gm_ro_ends"
echo "stack_margin_low_mv = $stack_margin_low"
echo "stack_margin_high_mv = $stack_margin_high"
echo "least headroom at -0.4 V in $stack_device_low, at +0.4 V in $stack_device_high"
alterparam vstate=0
reset

* TRANSCONDUCTANCE AND LINEARITY
dc vsw -0.3 0.3 0.01
let iout = (i(voutpb) - i(voutnb)) / 2
let vin = v(sw)
let n = length(vin)
let vm = mean(vin)
let im = mean(iout)
let slope = mean((vin - vm) * (iout - im)) / mean((vin - vm) * (vin - vm))
let resid = iout - im - slope * (vin - vm)
let gm_us = slope * 1e6
let lin_err_pct = 100 * vecmax(abs(resid)) / (abs(slope) * 0.3)
let gm_chord_us = (iout[55] - iout[5]) / 0.5 * 1e6
echo "gm_us = $&gm_us"
echo "gm_chord_us = $&gm_chord_us"
echo "lin_err_pct = $&lin_err_pct"
.endc
.end
