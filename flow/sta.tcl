# Worst slack of the routed sequencer at the slow and fast corners, with 5 % derate.
set results $::env(RESULTS)
set platform $::env(PLATFORM_DIR)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "# %s: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
    report_checks -path_delay min_max -corner $corner -digits 3 > $::env(REPORTS)/sta_$corner.rpt
}

set antenna [check_antennas]
puts "setup_slack_ns = [format %.3f $setup_worst]"
puts "hold_slack_ns = [format %.3f $hold_worst]"
puts "antenna_violations = $antenna"
