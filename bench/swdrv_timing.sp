swdrv role and decision timing behind phasegen

.options method=gear reltol=1e-4

* SUPPLY, CLOCK AND ENABLE
* DVDD ramps up from zero because the closed latches have no unique operating point.
Vdd DVDD 0 pwl(0 0 5n {dvdd})
Vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n 24.5n 50n)
Rclk clk_src CLK 50
Ven en_src 0 pwl(0 0 10n 0 10.5n {dvdd})
Ren en_src EN 50

Xpg CLK EN PH PL PHE PLE STBH STBL LSTB DVDD 0 phasegen
Xlstb_load 0 LSTB 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1

* ROLE FLIP-FLOPS
* Low-half bits change after the rising edge and high-half bits after the falling edge, as the sequencer's.
* Bits with the same sequence share a flip-flop, and bits that stay low are tied low.
Xclkb CLKB CLK DVDD 0 sg13g2_inv_1
Vd0 d0_src 0 pwl(0n 0 62.5n 0 63n {dvdd} 112.5n {dvdd} 113n 0 262.5n 0 263n {dvdd} 312.5n {dvdd} 313n 0 462.5n 0 463n {dvdd} 512.5n {dvdd} 513n 0)
Rd0 d0_src d0 50
Xrole0 ROLE0 CLKB d0 EN DVDD 0 sg13g2_dfrbpq_1
Vrole1 ROLE1 0 0
Vd2 d2_src 0 pwl(0n 0 112.5n 0 113n {dvdd} 212.5n {dvdd} 213n 0 312.5n 0 313n {dvdd} 412.5n {dvdd} 413n 0 512.5n 0 513n {dvdd} 612.5n {dvdd} 613n 0)
Rd2 d2_src d2 50
Xrole2 ROLE2 CLKB d2 EN DVDD 0 sg13g2_dfrbpq_1
Vrole3 ROLE3 0 0
Vrole4 ROLE4 0 0
Vd5 d5_src 0 pwl(0n 0 87.5n 0 88n {dvdd} 237.5n {dvdd} 238n 0 287.5n 0 288n {dvdd} 437.5n {dvdd} 438n 0 487.5n 0 488n {dvdd} 637.5n {dvdd} 638n 0)
Rd5 d5_src d5 50
Xrole5 ROLE5 CLK d5 EN DVDD 0 sg13g2_dfrbpq_1
Vd6 d6_src 0 pwl(0n {dvdd} 62.5n {dvdd} 63n 0 212.5n 0 213n {dvdd} 262.5n {dvdd} 263n 0 412.5n 0 413n {dvdd} 462.5n {dvdd} 463n 0 612.5n 0 613n {dvdd})
Rd6 d6_src d6 50
Xrole6 ROLE6 CLKB d6 EN DVDD 0 sg13g2_dfrbpq_1
Vd7 d7_src 0 pwl(0n {dvdd} 87.5n {dvdd} 88n 0 237.5n 0 238n {dvdd} 287.5n {dvdd} 288n 0 437.5n 0 438n {dvdd} 487.5n {dvdd} 488n 0 637.5n 0 638n {dvdd})
Rd7 d7_src d7 50
Xrole7 ROLE7 CLK d7 EN DVDD 0 sg13g2_dfrbpq_1
Vrole8 ROLE8 0 0
Vrole9 ROLE9 ROLE5 0
Vd10 d10_src 0 pwl(0n 0 112.5n 0 113n {dvdd} 262.5n {dvdd} 263n 0 312.5n 0 313n {dvdd} 462.5n {dvdd} 463n 0 512.5n 0 513n {dvdd})
Rd10 d10_src d10 50
Xrole10 ROLE10 CLKB d10 EN DVDD 0 sg13g2_dfrbpq_1
Vd11 d11_src 0 pwl(0n 0 237.5n 0 238n {dvdd} 287.5n {dvdd} 288n 0 437.5n 0 438n {dvdd} 487.5n {dvdd} 488n 0 637.5n 0 638n {dvdd})
Rd11 d11_src d11 50
Xrole11 ROLE11 CLK d11 EN DVDD 0 sg13g2_dfrbpq_1
Vd12 d12_src 0 pwl(0n {dvdd} 112.5n {dvdd} 113n 0 262.5n 0 263n {dvdd} 312.5n {dvdd} 313n 0 462.5n 0 463n {dvdd} 512.5n {dvdd} 513n 0)
Rd12 d12_src d12 50
Xrole12 ROLE12 CLKB d12 EN DVDD 0 sg13g2_dfrbpq_1
Vd13 d13_src 0 pwl(0n {dvdd} 87.5n {dvdd} 88n 0)
Rd13 d13_src d13 50
Xrole13 ROLE13 CLK d13 EN DVDD 0 sg13g2_dfrbpq_1
Vrole14 ROLE14 ROLE12 0
Vrole15 ROLE15 ROLE13 0
Vrole16 ROLE16 ROLE0 0
Vrole17 ROLE17 0 0
Vd18 d18_src 0 pwl(0n 0 62.5n 0 63n {dvdd} 212.5n {dvdd} 213n 0 262.5n 0 263n {dvdd} 412.5n {dvdd} 413n 0 462.5n 0 463n {dvdd} 612.5n {dvdd} 613n 0)
Rd18 d18_src d18 50
Xrole18 ROLE18 CLKB d18 EN DVDD 0 sg13g2_dfrbpq_1
Vrole19 ROLE19 ROLE5 0
Vd20 d20_src 0 pwl(0n 0 212.5n 0 213n {dvdd} 262.5n {dvdd} 263n 0 412.5n 0 413n {dvdd} 462.5n {dvdd} 463n 0 612.5n 0 613n {dvdd})
Rd20 d20_src d20 50
Xrole20 ROLE20 CLKB d20 EN DVDD 0 sg13g2_dfrbpq_1
Vrole21 ROLE21 ROLE11 0
Vd22 d22_src 0 pwl(0n 0 262.5n 0 263n {dvdd} 462.5n {dvdd} 463n 0)
Rd22 d22_src d22 50
Xrole22 ROLE22 CLKB d22 EN DVDD 0 sg13g2_dfrbpq_1
Vd23 d23_src 0 pwl(0n 0 287.5n 0 288n {dvdd} 487.5n {dvdd} 488n 0)
Rd23 d23_src d23 50
Xrole23 ROLE23 CLK d23 EN DVDD 0 sg13g2_dfrbpq_1
Vd24 d24_src 0 pwl(0n 0 62.5n 0 63n {dvdd} 262.5n {dvdd} 263n 0)
Rd24 d24_src d24 50
Xrole24 ROLE24 CLKB d24 EN DVDD 0 sg13g2_dfrbpq_1
Vd25 d25_src 0 pwl(0n 0 87.5n 0 88n {dvdd} 287.5n {dvdd} 288n 0)
Rd25 d25_src d25 50
Xrole25 ROLE25 CLK d25 EN DVDD 0 sg13g2_dfrbpq_1

* DECISIONS
* An SR pair stands in for the comparator: HI is set by STBL and cleared by STBH about 0.2 ns after each strobe starts.
Xset hi_set STBH lo_set DVDD 0 sg13g2_nor2_1
Xclear lo_set STBL hi_set DVDD 0 sg13g2_nor2_1
Xhi HI hi_set DVDD 0 sg13g2_buf_1
Xlo LO lo_set DVDD 0 sg13g2_buf_1

Xsw ROLE0 ROLE1 ROLE2 ROLE3 ROLE4 ROLE5 ROLE6 ROLE7 ROLE8 ROLE9 ROLE10 ROLE11 ROLE12 ROLE13 ROLE14 ROLE15
+ ROLE16 ROLE17 ROLE18 ROLE19 ROLE20 ROLE21 ROLE22 ROLE23 ROLE24 ROLE25 PH PL PHE PLE STBH STBL HI LO
+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz
+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst
+ sub_in sub_res stb hs0 hs1 hg0 hg1 int_rst
+ cmp_hi0 cmp_hi1 cmp_lo0 cmp_lo1 DVDD 0 swdrv

* SWITCH GATES
Xload_a_top 0 a_top 0 0 sg13_lv_nmos w=16u l=0.13u ng=2 m=1
Xload_b_top 0 b_top 0 0 sg13_lv_nmos w=16u l=0.13u ng=2 m=1
Xload_a_opin 0 a_opin 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_opin 0 b_opin 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_cso 0 a_cso 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_cso 0 b_cso 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_cfo 0 a_cfo 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_cfo 0 b_cfo 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_dp 0 a_dp 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_dp 0 b_dp 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_dn 0 a_dn 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_dn 0 b_dn 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_oa_rst 0 oa_rst 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_dpb DVDD a_dpb DVDD DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_b_dpb DVDD b_dpb DVDD DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_a_dnb DVDD a_dnb DVDD DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_b_dnb DVDD b_dnb DVDD DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_a_dz 0 a_dz 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_b_dz 0 b_dz 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_a_in 0 a_in 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xload_sub_in 0 sub_in 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_sub_res 0 sub_res 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_stb 0 stb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_hs0 0 hs0 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_hs1 0 hs1 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_hg0 0 hg0 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_hg1 0 hg1 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xload_int_rst 0 int_rst 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1

.control
set num_threads=1
save CLK PH PL PHE PLE STBH STBL HI LO b_top b_dz cmp_hi0 cmp_hi1 cmp_lo0 cmp_lo1 DVDD xsw.ple_b xsw.phe_b
save xsw.amp_a_l xsw.amp_b_h xsw.amp_b_l xsw.hold_sample_h xsw.hold_sample_l xsw.hold_select_h xsw.hold_select_l xsw.reset_a_h xsw.reset_a_l xsw.reset_b_h xsw.reset_b_l xsw.reset_int_h xsw.reset_int_l xsw.reset_opamp_h xsw.reset_opamp_l xsw.sample_in_a_h xsw.sample_out_a_h xsw.sample_out_b_l xsw.strobe_h xsw.strobe_l xsw.subadc_in_h xsw.strobe_hold_h xsw.strobe_hold_l
tran 0.1n 490n

let mid = 0.5*vecmax(v(DVDD))

* ROLE MARGIN
* Each latched role bit may change only after its own phase has fallen. Falls are counted
* from 20 ns, after the supply ramp.
let role_margin_ns = 100
* 2 changes each, gated by PH
let count = 2
set phase = PH
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.hold_select_h xsw.reset_int_h
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 4 changes each, gated by PH
let count = 4
set phase = PH
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.sample_out_a_h xsw.amp_b_h xsw.reset_b_h xsw.reset_opamp_h xsw.hold_sample_h
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 5 changes each, gated by PH
let count = 5
set phase = PH
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.sample_in_a_h xsw.reset_a_h xsw.subadc_in_h xsw.strobe_h
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 1 changes each, gated by PL
let count = 1
set phase = PL
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.reset_b_l xsw.reset_opamp_l xsw.hold_select_l
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 2 changes each, gated by PL
let count = 2
set phase = PL
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.reset_int_l
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 3 changes each, gated by PL
let count = 3
set phase = PL
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.amp_b_l xsw.hold_sample_l
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 4 changes each, gated by PL
let count = 4
set phase = PL
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.amp_a_l xsw.reset_a_l xsw.sample_out_b_l xsw.strobe_l
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 4 changes each, gated by STBH
let count = 4
set phase = STBH
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.strobe_hold_h
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* 4 changes each, gated by STBL
let count = 4
set phase = STBL
meas tran first_fall when v($phase)=$&mid fall=1 td=20n
foreach node xsw.strobe_hold_l
  let k = 1
  while k <= count
    meas tran t_change when v($node)=$&mid cross=$&k td=60.0n
    meas tran v_phase find v($phase) at=$&t_change
    let n_fall = floor((t_change - first_fall)/50e-9) + 1
    if v_phase > mid
      let n_fall = n_fall + 1
    end
    meas tran t_fall when v($phase)=$&mid fall=$&n_fall td=20n
    let margin = (t_change - t_fall)*1e9
    if margin < role_margin_ns
      let role_margin_ns = margin
    end
    let k = k + 1
  end
end

* BANK B RESET IN P6
* From the rise of PHE in P6 to the rise of PL in P7, frames 0 and 1.
let b_reset_p6_v = 0
foreach start 250e-9 450e-9
  meas tran p6_begin when v(PHE)=$&mid rise=1 td=$start
  meas tran p7_main when v(PL)=$&mid rise=1 td=$start
  meas tran top_max max v(b_top) from=$&p6_begin to=$&p7_main
  meas tran dz_max max v(b_dz) from=$&p6_begin to=$&p7_main
  if top_max > b_reset_p6_v
    let b_reset_p6_v = top_max
  end
  if dz_max > b_reset_p6_v
    let b_reset_p6_v = dz_max
  end
end

* HELD DECISIONS
* A latch is taken as closed when the inverse of its gate crosses mid-supply.
let decision_hold_margin_ns = 100
let decision_delay_ns = 100
let k = 1
while k <= 9
  meas tran strobe_l when v(STBL)=$&mid rise=$&k td=40n
  let search = strobe_l - 2e-9
  meas tran closed_0 when v(xsw.ple_b)=$&mid rise=1 td=$&search
  meas tran hi_up when v(HI)=$&mid rise=1 td=$&search
  meas tran lo_down when v(LO)=$&mid fall=1 td=$&search
  meas tran strobe_h when v(STBH)=$&mid rise=$&k td=40n
  let search = strobe_h - 2e-9
  meas tran closed_1 when v(xsw.phe_b)=$&mid rise=1 td=$&search
  meas tran hi_down when v(HI)=$&mid fall=1 td=$&search
  meas tran lo_up when v(LO)=$&mid rise=1 td=$&search
  let margins = vector(4)
  let margins[0] = hi_up - closed_0
  let margins[1] = lo_down - closed_0
  let margins[2] = hi_down - closed_1
  let margins[3] = lo_up - closed_1
  if vecmin(margins)*1e9 < decision_hold_margin_ns
    let decision_hold_margin_ns = vecmin(margins)*1e9
  end
  let delays = vector(4)
  let delays[0] = hi_up - strobe_l
  let delays[1] = lo_down - strobe_l
  let delays[2] = hi_down - strobe_h
  let delays[3] = lo_up - strobe_h
  if vecmin(delays)*1e9 < decision_delay_ns
    let decision_delay_ns = vecmin(delays)*1e9
  end
  let k = k + 1
end

* The decision made at a strobe never reaches the latch that closed at it:
* CMP_HI0 and CMP_LO1 stay low, CMP_HI1 and CMP_LO0 stay high.
meas tran hi0_max max v(cmp_hi0) from=100n to=490n
meas tran lo1_max max v(cmp_lo1) from=100n to=490n
meas tran hi1_min min v(cmp_hi1) from=100n to=490n
meas tran lo0_min min v(cmp_lo0) from=100n to=490n
let glitches = vector(4)
let glitches[0] = hi0_max
let glitches[1] = lo1_max
let glitches[2] = mid*2 - hi1_min
let glitches[3] = mid*2 - lo0_min
let decision_glitch_v = vecmax(glitches)

echo "role_margin_ns = $&role_margin_ns"
echo "b_reset_p6_v = $&b_reset_p6_v"
echo "decision_hold_margin_ns = $&decision_hold_margin_ns"
echo "decision_delay_ns = $&decision_delay_ns"
echo "decision_glitch_v = $&decision_glitch_v"
.endc

.end
