* feedback step against the main transconductance
.param vcm=0.6 vrefp=0.86 vrefn=0.34

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 50
ven en_s 0 {vdd}
ren en_s en 50
vbit bit_s 0 {vdd}
rbit bit_s bit 50
iib ib 0 10u

* MAIN TRANSCONDUCTOR, OUTPUTS HELD AT VCM
vsw sw 0 0
bip inp_s 0 v = {vcm} + v(sw) / 2
bin inn_s 0 v = {vcm} - v(sw) / 2
rinp inp_s inp 50
rinn inn_s inn 50
xgm inp inn gp gn cmfb ib vbn en avdd 0 gm_deg
xcm cmp cmn vcm cmfb ib en avdd 0 gmc_cmfb
vgp gp_s 0 {vcm}
rgp gp_s gp 50
vgn gn_s 0 {vcm}
rgn gn_s gn 50
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}

* FEEDBACK CELL, OUTPUTS HELD AT VCM
xfb vrefp vcm bit fp fn ib vbn en avdd avdd 0 ifb_cell
vfp fp_s 0 {vcm}
rfp fp_s fp 50
vfn fn_s 0 {vcm}
rfn fn_s fn 50

.options reltol=1e-5 abstol=1e-14
.control
set num_threads=1
dc vsw -0.25 0.25 0.25
let imain = (i(vgp) - i(vgn)) / 2
let gm_chord = (imain[2] - imain[0]) / 0.5

op
let ifb_hi = (i(vfp) - i(vfn)) / 2
alter vbit dc = 0
op
let ifb_lo = (i(vfp) - i(vfn)) / 2
let ifb_half = (ifb_lo - op1.ifb_hi) / 2
let gm_main = dc1.gm_chord
let vhalf = {vrefp} - {vcm}
let ifb_ratio = ifb_half / (gm_main * vhalf)
let ifb_half_ua = ifb_half * 1e6
let gm_us = gm_main * 1e6
let offset_ua = (ifb_lo + op1.ifb_hi) / 2 * 1e6
echo "gm_us = $&gm_us"
echo "ifb_half_ua = $&ifb_half_ua"
echo "ifb_offset_ua = $&offset_ua"
echo "ifb_ratio = $&ifb_ratio"
.endc
.end
