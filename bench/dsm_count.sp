* residue loop alone: counts per frame for held residues of -0.2, 0 and +0.1 V
.include spice/dsm.sp
.param vcm=0.6 vrefp=0.86 vrefn=0.34 frame=200n t0=100n nblk=8

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 50
ven en_s 0 {vdd}
ren en_s en 50
iib ib_dsm 0 10u

* OP-AMP OUTPUTS
* Each residue is held for nblk frames; frame f samples it in P6 and P7 and
* frame f + 1 integrates it.
vres res 0 pwl(0 -0.2 {t0 + 8 * frame} -0.2 {t0 + 8 * frame + 1n} 0 {t0 + 16 * frame} 0
+ {t0 + 16 * frame + 1n} 0.1 {t0 + 30 * frame} 0.1)
bop op_s 0 v = {vcm} + v(res) / 2
bon on_s 0 v = {vcm} - v(res) / 2
rop op_s op 50
ron on_s on 50

* CLOCKS
* main phases with 1 ns gaps, the frame parity k, the P6-P7 window, the strobe
vph ph 0 pulse(0 1 {t0 + 0.5n} 0.5n 0.5n 23.5n 25n)
vk k 0 pulse(0 1 {t0 + frame} 0.5n 0.5n {frame - 0.5n} {2 * frame})
vwin win 0 pulse(0 1 {t0 + 150n} 0.5n 0.5n 49.5n {frame})
bhg0 hg0_s 0 v = {vdd} * v(ph) * (1 - v(k))
bhg1 hg1_s 0 v = {vdd} * v(ph) * v(k)
bhs0 hs0_s 0 v = {vdd} * v(ph) * v(win) * v(k)
bhs1 hs1_s 0 v = {vdd} * v(ph) * v(win) * (1 - v(k))
rhg0 hg0_s hg0 50
rhg1 hg1_s hg1 50
rhs0 hs0_s hs0 50
rhs1 hs1_s hs1 50
vlstb lstb_s 0 pulse(0 {vdd} {t0 + 1n} 0.5n 0.5n 5n 50n)
rlstb lstb_s lstb 50
vrst rst_s 0 pwl(0 {vdd} {t0 + frame - 0.5n} {vdd} {t0 + frame} 0)
rrst rst_s rst 50

xdut op on vrefp vcm ib_dsm en 0 hs0 hs1 hg0 hg1 rst lstb ds_bit avdd avdd 0 dsm

* NEXT STAGE
cbit ds_bit 0 10f

.options method=gear
.control
set num_threads=1
save v(ds_bit) v(xdut.intp) v(xdut.intn) i(vavdd)
tran 0.2n 5.5u

* COUNTS
let nfr = 25
let counts = vector(nfr)
let f = 0
while f < nfr
  let c = 0
  let j = 0
  while j < 4
    let ts = 100n + 200n * f + 25n + 50n * j
    meas tran bitval find v(ds_bit) at=$&ts
    if bitval > 0.6
      let c = c + 1
    end
    let j = j + 1
  end
  let counts[f] = c
  let f = f + 1
end
echo "counts per frame: $&counts"

* AVERAGES PER RESIDUE
* The first frame of each block carries the charge shared with the old residue.
let vref = 0.52
let resid = vector(3)
let resid[0] = -0.2
let resid[1] = 0
let resid[2] = 0.1
let worst = 0
let b = 0
while b < 3
  let s = 0
  let f = 8 * b + 2
  while f <= 8 * b + 8
    let s = s + counts[f] - 2
    let f = f + 1
  end
  let avg = s / 7
  let ideal = 4 * resid[b] / vref
  let err = abs(avg - ideal)
  echo "block $&b: mean(n-2) = $&avg, 4 r6/Vref = $&ideal"
  if err > worst
    let worst = err
  end
  let b = b + 1
end
let count_err = worst
echo "count_err = $&count_err"
meas tran iavdd avg i(vavdd) from=1u to=5.3u
let i_loop_ua = -iavdd * 1e6
echo "i_loop_ua = $&i_loop_ua"
let state = v(xdut.intp) - v(xdut.intn)
meas tran state_max max state from=0.4u to=5.3u
meas tran state_min min state from=0.4u to=5.3u
.endc
.end
