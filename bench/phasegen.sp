phasegen driving swdrv

.options method=gear reltol=1e-4

* SUPPLIES
* phasegen and swdrv get their own DVDD sources so that each current can be read. DVDD ramps up
* from zero because the closed latches have no unique operating point.
Vpg dvdd_pg 0 pwl(0 0 5n {dvdd})
Vsw dvdd_sw 0 pwl(0 0 5n {dvdd})

* CLOCK AND ENABLE
Vclk clk_src 0 pulse(0 {dvdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src CLK 50
Ven en_src 0 pwl(0 0 10n 0 10.5n {dvdd} 360n {dvdd} 360.5n 0)
Ren en_src EN 50

Xpg CLK EN PH PL PHE PLE STBH STBL LSTB dvdd_pg 0 phasegen

* LOAD
* Static role bits: bank A amplifies in low halves and samples in high halves, bank B the
* reverse, and H0 samples in high halves.
Xsw 0 0 dvdd_sw 0 0 dvdd_sw 0 0 0 dvdd_sw dvdd_sw 0 0 0 0 0 0 0 0 dvdd_sw dvdd_sw 0 dvdd_sw dvdd_sw 0 0
+ PH PL PHE PLE STBH STBL dvdd_sw 0
+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz
+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst
+ sub_in sub_res stb hs0 hs1 hg0 hg1 int_rst
+ cmp_hi0 cmp_hi1 cmp_lo0 cmp_lo1 dvdd_sw 0 swdrv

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
Xload_a_dpb dvdd_sw a_dpb dvdd_sw DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_b_dpb dvdd_sw b_dpb dvdd_sw DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_a_dnb dvdd_sw a_dnb dvdd_sw DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
Xload_b_dnb dvdd_sw b_dnb dvdd_sw DVDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1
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
Xlstb_load 0 LSTB 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1

.control
set num_threads=1
save PH PL PHE PLE STBH STBL LSTB CLK i(Vpg) i(Vsw) v(dvdd_pg)
tran 0.1n 460n

let mid = 0.5*vecmax(v(dvdd_pg))

* GAPS
* Every edge is the first one after 110 ns, so power-up glitches are never counted.
meas tran ph_fall when v(PH)=$&mid fall=1 td=110n
meas tran pl_rise when v(PL)=$&mid rise=1 td=110n
meas tran pl_fall when v(PL)=$&mid fall=1 td=110n
meas tran ph_rise when v(PH)=$&mid rise=1 td=110n
let gap_hl = (pl_rise - ph_fall)*1e9
let gap_lh = (ph_rise - pl_fall)*1e9
let gap_ns = gap_hl
if gap_lh < gap_hl
  let gap_ns = gap_lh
end

* EARLY PHASES
meas tran phe_fall when v(PHE)=$&mid fall=1 td=110n
meas tran ple_fall when v(PLE)=$&mid fall=1 td=110n
meas tran phe_rise when v(PHE)=$&mid rise=1 td=110n
let early_h = (ph_fall - phe_fall)*1e9
let early_l = (pl_fall - ple_fall)*1e9
let early_ns = early_h
if early_l < early_h
  let early_ns = early_l
end
let early_rise_ns = (ph_rise - phe_rise)*1e9

* STROBES
meas tran stbh_rise when v(STBH)=$&mid rise=1 td=110n
meas tran stbh_fall when v(STBH)=$&mid fall=1 td=110n
meas tran stbl_rise when v(STBL)=$&mid rise=1 td=110n
meas tran stbl_fall when v(STBL)=$&mid fall=1 td=110n
let stbh_ns = (stbh_fall - stbh_rise)*1e9
let stbl_ns = (stbl_fall - stbl_rise)*1e9
let stb_ns = stbh_ns
if stbl_ns < stbh_ns
  let stb_ns = stbl_ns
end
let stbh_start_ns = (stbh_rise - phe_fall)*1e9
let stbl_start_ns = (stbl_rise - ple_fall)*1e9

meas tran clk_rise when v(CLK)=$&mid rise=1 td=110n
meas tran lstb_rise when v(LSTB)=$&mid rise=1 td=110n
meas tran lstb_fall when v(LSTB)=$&mid fall=1 td=110n
let lstb_delay_ns = (lstb_rise - clk_rise)*1e9
let lstb_ns = (lstb_fall - lstb_rise)*1e9

* SUPPLY CURRENT
meas tran ipg avg i(Vpg) from=120n to=320n
meas tran isw avg i(Vsw) from=120n to=320n
let dvdd_ua = -ipg*1e6
let swdrv_dvdd_ua = -isw*1e6

* ENABLE LOW
meas tran off_ph max v(PH) from=380n to=460n
meas tran off_pl max v(PL) from=380n to=460n
meas tran off_phe max v(PHE) from=380n to=460n
meas tran off_ple max v(PLE) from=380n to=460n
meas tran off_stbh max v(STBH) from=380n to=460n
meas tran off_stbl max v(STBL) from=380n to=460n
meas tran off_lstb max v(LSTB) from=380n to=460n
let off_max_v = vecmax(off_ph)
foreach name off_pl off_phe off_ple off_stbh off_stbl off_lstb
  if $name > off_max_v
    let off_max_v = $name
  end
end
meas tran ipg_off avg i(Vpg) from=400n to=450n
meas tran isw_off avg i(Vsw) from=400n to=450n
let dvdd_off_na = -ipg_off*1e9
let swdrv_off_na = -isw_off*1e9

echo "gap_ns = $&gap_ns"
echo "gap_hl_ns = $&gap_hl"
echo "gap_lh_ns = $&gap_lh"
echo "early_ns = $&early_ns"
echo "early_rise_ns = $&early_rise_ns"
echo "stb_ns = $&stb_ns"
echo "stbh_start_ns = $&stbh_start_ns"
echo "stbl_start_ns = $&stbl_start_ns"
echo "lstb_delay_ns = $&lstb_delay_ns"
echo "lstb_ns = $&lstb_ns"
echo "dvdd_ua = $&dvdd_ua"
echo "swdrv_dvdd_ua = $&swdrv_dvdd_ua"
echo "off_max_v = $&off_max_v"
echo "dvdd_off_na = $&dvdd_off_na"
echo "swdrv_off_na = $&swdrv_off_na"
.endc

.end
