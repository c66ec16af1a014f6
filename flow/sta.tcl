# Worst slack of the routed sequencer at the slow and fast corners, with 5 % derate, and its power at typical.
set results $::env(RESULTS)
set platform $::env(PLATFORM_DIR)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
define_corners slow fast typical
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
# Every port needs a delay, every register a clock and every endpoint a check.
set problems {}
foreach error [sta::check_timing_cmd 1 1 1 1 1 1 1] {
    set objects [lrange $error 1 end]
    set names [join [lrange $objects 0 4] { }]
    if {[llength $objects] > 5} {
        append names " and [expr {[llength $objects] - 5}] more"
    }
    lappend problems "[regsub {^Warning: } [lindex $error 0] {}] ($names)"
}

# SLACK
# STA gives an infinite slack (1e30 s) where no path reaches a check.
set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    foreach {check slack} [list setup $setup hold $hold] {
        if {![string is double -strict $slack] || abs($slack) >= 1e20} {
            lappend problems "$check slack at the $corner corner reads $slack, so no path was timed"
        }
    }
    puts [format "# %s: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
    report_checks -path_delay min_max -corner $corner -digits 3 > $::env(REPORTS)/sta_$corner.rpt
}

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts "flow: $problem"
    }
    exit 1
}

set antenna [check_antennas]
puts "setup_slack_ns = [format %.3f $setup_worst]"
puts "hold_slack_ns = [format %.3f $hold_worst]"
puts "antenna_violations = $antenna"

# POWER
# Every net but the clock and EN is given 0.5 transitions per clock, well above the mean of 0.2 that
# the registers make in the logic bench, to cover glitches in the decode. EN is static while converting.
set period [get_property [get_clocks clk] period]
if {abs($period - 50.0) > 1e-6} {
    puts "flow: the clock period is $period ns, not the 50 ns of 20 MHz"
    exit 1
}
set_power_activity -global -activity 0.5
set_power_activity -input_ports en -activity 0
report_power -corner typical > $::env(REPORTS)/power_typical.rpt

# The first four entries are the design's internal, switching, leakage and total power in W.
lassign [sta::design_power [sta::find_scene typical]] internal switching leakage total
if {![string is double -strict $total] || $total <= 0.0
    || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
    puts "flow: unreadable power at the typical corner: $internal $switching $leakage $total"
    exit 1
}
puts "seq_power_uw = [format %.1f [expr {$total * 1e6}]]"
