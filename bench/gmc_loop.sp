* Gm-C integrator: common-mode loop margin, Gm, Gm Ro and linearity
.param vcm=0.6 vhalf=0.26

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
* at +Vref/2. A slow servo in the bench trims the remaining offset so the
* operating point stays inside the linear range; it is open above 1 mHz.
esrv srv 0 outp outn 1
rsrv srv srvf 1e9
csrv srvf 0 1
vac acin 0 dc 0 ac 0
bip inp_s 0 v = {vcm} + {vhalf} / 2 + v(acin) / 2 - 0.02 * v(srvf)
bin inn_s 0 v = {vcm} - {vhalf} / 2 - v(acin) / 2 + 0.02 * v(srvf)
rinp inp_s inp 50
rinn inn_s inn 50
xgm inp inn outp outn cmfb_rx ib en avdd 0 gm_deg
xcm outp outn vcm cmfb_tx ib en avdd 0 gmc_cmfb
xfb vrefp vcm bit outp outn ib en avdd avdd 0 ifb_cell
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
xgmb inpb innb outpb outnb cmfb_rx ibb en avdd 0 gm_deg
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
echo "out_cm_v = $&vcm_out"
echo "out_diff_v = $&vdiff_out"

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
