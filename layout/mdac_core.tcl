# RULES IN USE
set track_width 0.3
set track_pitch 0.7
set stub_width 0.2
set channel_gap 1.0
set unit_side 8.11
set unit_pitch [expr {$unit_side + 1.8}]

# DRAWING PRIMITIVES
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc square {layer x y side} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut between metal n and metal n+1 (n = 1 to 4), metal patches on both sides.
proc cut {n x y} {
    set lower [lindex {- m1 m2 m3 m4} $n]
    set upper [lindex {- m2 m3 m4 m5} $n]
    square $lower $x $y 0.4
    square $upper $x $y 0.4
    square via$n $x $y 0.2
}

# Stack of cuts from metal `from` up to metal `to` (6 is TopMetal1).
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 5} {
            square m5 $x $y 1.0
            square m6 $x $y 1.7
            square via5 $x $y 0.62
        } else {
            cut $n $x $y
        }
    }
}

proc vline {layer x y1 y2 width} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 width} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc port_label {name layer x y} {
    global port_count
    incr port_count
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    port make $port_count
}

# DEVICES
# A generated device is made once for each size and placed by its origin, the centre of its ring.
# `option` is the number of fingers of a MOS, and the top contact's coverage of a capacitor.
array set device_cell {}

proc device_def {kind w option {l 0.13}} {
    global device_cell
    set key "$kind $w $option $l"
    if {![info exists device_cell($key)]} {
        box values -200 -200 -200 -200
        if {$kind eq "cap"} {
            magic::gencell sg13g2::cap_cmim scratch w $w l $w ccov $option
        } else {
            magic::gencell sg13g2::sg13_lv_$kind scratch w $w l $l nf $option guard 1 topc 1 botc 1 \
                viasrc 0 viadrn 0 viagate 0 conn_gates 1
        }
        select cell scratch
        set device_cell($key) [lindex [cellname list self] 0]
        delete
    }
    return $device_cell($key)
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    }
}

# Half sizes of a MOS with its guard ring, and its terminals relative to its origin. Each
# terminal is {side x y net}: drain and source columns leave downwards, the gate strip and the
# ring upwards. The finger pitch is l + 0.38 um and the ring offsets are those of the kit's
# generator.
proc mos_half_width {nf {l 0.13}} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.97}]
}

proc mos_half_height {w} {
    return [expr {$w / 2.0 + 1.05}]
}

proc mos_terminals {w nf drain gate source body {l 0.13}} {
    set pitch [expr {$l + 0.38}]
    set found {}
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        lappend found [list down [expr {($i - $nf / 2.0) * $pitch}] [expr {0.22 - $w / 2.0}] $net]
    }
    lappend found [list gate 0 [expr {$w / 2.0 + 0.22}] $gate]
    lappend found [list ring [expr {$nf * $pitch / 2.0 + 0.56}] [expr {$w / 2.0 + 0.64}] $body]
    return $found
}

# ROWS AND CHANNELS
# Devices stand in rows, and horizontal Metal3 tracks run in channels between them. Each device
# terminal reaches its track by a vertical Metal2 stub: drains and sources go to the channel on
# the row's drain side, gates and rings to the other. A row is either upright (drains below) or
# flipped (drains above), and `stack` lists rows and channels from top to bottom:
# {channel NETS} or {row DEVICES upright|flipped}. An entry of NETS is a net or a list of nets
# that share one track. A net in more than one channel gets a Metal4 riser at one end.
# `extra` gives x positions that a net's tracks must also reach, `pins` the nets that leave the
# cell by Metal2 at its left, up from the first channel or down from the last.
# Each device is {kind name x args}: {mos NAME X pmos|nmos W NF D G S B ?L?} (L 0.13 um unless given),
# {cap NAME X SIDE TOP BOTTOM} or {cell NAME X CELL {PIN NET ...}}.

# Terminals and extents of one device placed at (x, 0), upright.
proc device_terminals {device} {
    global cell_pins cell_box
    lassign $device kind name x
    set args [lrange $device 3 end]
    set terminals {}
    switch $kind {
        mos {
            lassign $args type w nf drain gate source body l
            if {$l eq ""} {set l 0.13}
            foreach terminal [mos_terminals $w $nf $drain $gate $source $body $l] {
                lassign $terminal side dx dy net
                lappend terminals [list $side [expr {$x + $dx}] $dy $net]
            }
            set half [mos_half_width $nf $l]
            return [list $terminals -$half $half [mos_half_height $w]]
        }
        cap {
            lassign $args side net_top net_bottom
            set plate [expr {$side / 2.0 + 0.6}]
            lappend terminals [list below $x [expr {-$plate - 1.6}] $net_bottom]
            lappend terminals [list above $x [expr {$plate + 2.2}] $net_top]
            return [list $terminals -$plate $plate [expr {$plate + 3.0}]]
        }
        cell {
            lassign $args cell map
            lassign $cell_box($cell) bx1 by1 bx2 by2
            set centre [expr {($by1 + $by2) / 2.0}]
            foreach {pin net} $map {
                lassign [dict get $cell_pins($cell) $pin] side dx dy
                set side [expr {$side eq "down" ? "below" : "above"}]
                lappend terminals [list $side [expr {$x + $dx}] [expr {$dy - $centre}] $net]
            }
            return [list $terminals $bx1 $bx2 [expr {($by2 - $by1) / 2.0}]]
        }
    }
}

# Draw one device with its origin at (x, y), flipped upside down or not.
proc draw_device {device y flip} {
    lassign $device kind name x
    set args [lrange $device 3 end]
    set orient [expr {$flip ? "v" : ""}]
    switch $kind {
        mos {
            lassign $args type w nf - - - - l
            if {$l eq ""} {set l 0.13}
            place [device_def $type $w $nf $l] $x $y $orient
        }
        cap {
            lassign $args side
            set plate [expr {$side / 2.0 + 0.6}]
            set sign [expr {$flip ? -1 : 1}]
            place [device_def cap $side 100] $x $y
            set y_bottom [expr {$y - $sign * ($plate + 1.6)}]
            vline m5 $x [expr {$y - $sign * $plate}] $y_bottom 1.0
            stack 2 5 $x $y_bottom
            set y_top [expr {$y + $sign * ($plate + 2.2)}]
            vline m6 $x $y [expr {$y_top + $sign * 0.85}] 1.7
            stack 2 6 $x $y_top
        }
        cell {
            # A cell is placed with the centre of its box on the row's axis.
            global cell_box
            lassign $args cell
            lassign $cell_box($cell) bx1 by1 bx2 by2
            set centre [expr {($by1 + $by2) / 2.0}]
            place $cell $x [expr {$flip ? $y + $centre : $y - $centre}] $orient
        }
    }
}

proc build_stack {stack {extra {}} {pins {}}} {
    global track_width track_pitch stub_width channel_gap

    # ROWS AND TRACKS, TOP DOWN
    set cursor 0.0
    set channels {}
    set tracks {}
    set terminals {}
    set left 1e9
    set right -1e9
    set index 0
    foreach element $stack {
        if {[lindex $element 0] eq "channel"} {
            set name channel$index
            set k 0
            foreach entry [lindex $element 1] {
                foreach net $entry {
                    dict set tracks $name $net [expr {$cursor - $channel_gap - $k * $track_pitch}]
                }
                incr k
            }
            lappend channels $name
            set cursor [expr {$cursor - $channel_gap - ($k - 1) * $track_pitch}]
        } else {
            lassign $element - devices orientation
            set flip [expr {$orientation eq "flipped"}]
            set half_h 0
            set found {}
            foreach device $devices {
                lassign [device_terminals $device] device_terminals low high half
                set half_h [expr {max($half_h, $half)}]
                set x [lindex $device 2]
                set left [expr {min($left, $x + $low)}]
                set right [expr {max($right, $x + $high)}]
                lappend found {*}$device_terminals
            }
            set axis [expr {$cursor - $channel_gap - $half_h}]
            foreach device $devices {draw_device $device $axis $flip}
            set above channel[expr {$index - 1}]
            set below channel[expr {$index + 1}]
            foreach terminal $found {
                lassign $terminal side x y net
                set drain_side [expr {$side in {down below}}]
                set channel [expr {$drain_side != $flip ? $below : $above}]
                set y [expr {$axis + ($flip ? -$y : $y)}]
                lappend terminals [list $side $x $y $net $channel $axis]
            }
            set cursor [expr {$axis - $half_h}]
        }
        incr index
    }
    set bottom [expr {$cursor - $channel_gap}]

    # Risers for nets in more than one channel, at the end nearer the net's own terminals
    set reach {}
    set centre [expr {($left + $right) / 2.0}]
    set riser(right) [expr {$right + 1.0}]
    set riser(left) [expr {$left - 1.0}]
    set seen {}
    foreach channel $channels {
        foreach net [dict keys [dict get $tracks $channel]] {
            if {$net in $seen} {continue}
            set ys {}
            foreach other $channels {
                if {[dict exists $tracks $other $net]} {lappend ys [dict get $tracks $other $net]}
            }
            lappend seen $net
            if {[llength $ys] < 2} {continue}
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 3] eq $net} {lappend xs [lindex $terminal 1]}
            }
            if {[dict exists $extra $net]} {lappend xs {*}[dict get $extra $net]}
            set mean [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : $centre}]
            set end [expr {$mean < $centre ? "left" : "right"}]
            set x $riser($end)
            set ys [lsort -real $ys]
            vline m4 $x [lindex $ys 0] [lindex $ys end] $track_width
            foreach y $ys {cut 3 $x $y}
            dict lappend reach $net $x
            set riser($end) [expr {$x + ($end eq "left" ? -1 : 1) * $track_pitch}]
        }
    }
    set left [expr {min($left, $riser(left))}]
    set right [expr {max($right, $riser(right))}]

    # STUBS
    # Every stub starts on its own Via1 (or on a pin or stack of Metal2) and overruns each cut
    # by 0.05 um, the Metal2 end-cap rule.
    foreach terminal $terminals {
        lassign $terminal side x y net channel
        if {![dict exists $tracks $channel $net]} {
            error "net $net has no track in $channel"
        }
        set track [dict get $tracks $channel $net]
        set toward [expr {$track > $y ? 1 : -1}]
        switch $side {
            gate {
                # The unused far gate strip is too small alone for the Metal1 area rule.
                set axis [lindex $terminal 5]
                foreach strip [list $y [expr {2 * $axis - $y}]] {
                    rect m1 [expr {$x - 0.15}] [expr {$strip - 0.105}] [expr {$x + 0.15}] [expr {$strip + 0.105}]
                }
                square via1 $x $y 0.2
            }
            ring {
                square m1 $x $y 0.3
                square via1 $x $y 0.2
            }
            down {
                square via1 $x $y 0.2
            }
        }
        vline m2 $x [expr {$y - 0.145 * $toward}] [expr {$track + 0.15 * $toward}] $stub_width
        square via2 $x $track 0.2
        dict lappend reach $net $x
    }

    # PINS
    # A pin leaves its track by a Metal2 stub to the cell's edge, left of every device.
    set pin_map {}
    set pin_x [expr {$left - 0.3}]
    set first [lindex $channels 0]
    set last [lindex $channels end]
    foreach pin $pins {
        if {[dict exists $tracks $first $pin]} {
            set y1 [dict get $tracks $first $pin]
            set y2 0.5
            dict set pin_map $pin [list up $pin_x $y2]
        } else {
            set y1 [dict get $tracks $last $pin]
            set y2 [expr {$bottom - 0.5}]
            dict set pin_map $pin [list down $pin_x $y2]
        }
        set toward [expr {$y2 > $y1 ? 1 : -1}]
        vline m2 $pin_x [expr {$y1 - 0.15 * $toward}] $y2 $stub_width
        square via2 $pin_x $y1 0.2
        port_label $pin m2 $pin_x $y1
        dict lappend reach $pin $pin_x
        set pin_x [expr {$pin_x - $track_pitch}]
    }
    set left [expr {min($left, $pin_x)}]

    # Track ends
    set ends {}
    foreach {net xs} $extra {dict lappend reach $net {*}$xs}
    foreach channel $channels {
        dict for {net y} [dict get $tracks $channel] {
            if {![dict exists $reach $net]} {continue}
            set xs [lsort -real [dict get $reach $net]]
            hline m3 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $track_width
            dict set ends $channel $net [list [lindex $xs 0] [lindex $xs end]]
        }
    }

    return [dict create tracks $tracks channels $channels pins $pin_map ends $ends \
        box [list $left [expr {$bottom - 0.5}] $right 0.5]]
}

# Pins and box of a built cell, for the rows that place it
proc finish_cell {name layout} {
    global cell_pins cell_box
    set cell_pins($name) [dict get $layout pins]
    set cell_box($name) [dict get $layout box]
}

# BOOTSTRAPPED SWITCH
# bootsw is drawn from its own netlist (bootsw.spice in the working folder, the schematic's
# without wire loads), so a change of its schematic needs no change here. NMOS come first,
# then PMOS grouped by well, then the capacitor, each in netlist order.
proc read_subckt {path name} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $devices]
        } elseif {$inside && [string match x* $first]} {
            lappend devices $words
        }
    }
    error "$path has no subcircuit $name"
}

proc microns {value} {
    if {![regexp {^([0-9.eE+-]+?)(u|e-6)?$} $value - number unit]} {error "size $value"}
    return [expr {$unit eq "" ? $number * 1e6 : $number}]
}

proc size_of {words key} {
    foreach word $words {
        if {[string match -nocase $key=* $word]} {return [microns [lindex [split $word =] 1]]}
    }
    error "[lindex $words 0] has no $key"
}

# Fingers of at most 4 um, each a multiple of 10 nm
proc fingers {w} {
    set nf [expr {int(ceil($w / 4.0 - 1e-9))}]
    while {abs(round($w * 100.0 / $nf) - $w * 100.0 / $nf) > 1e-6} {incr nf}
    return $nf
}

proc netlist_row {path name} {
    lassign [read_subckt $path $name] ports devices
    set nmos {}
    set pmos {}
    set caps {}
    foreach words $devices {
        set model [lindex $words end]
        foreach word $words {if {![string match *=* $word]} {set model $word}}
        set name [string range [lindex $words 0] 1 end]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign [lrange $words 1 4] drain gate source body
                set l [grid [size_of $words l]]
                set w [size_of $words w]
                set nf [fingers $w]
                set entry [list $name [string map {sg13_lv_ ""} $model] [grid [expr {$w / $nf}]] $nf $drain $gate $source $body $l]
                if {$model eq "sg13_lv_nmos"} {lappend nmos $entry} else {lappend pmos $entry}
            }
            cap_cmim {
                lassign [lrange $words 1 2] top bottom
                if {abs([size_of $words w] - [size_of $words l]) > 1e-6} {error "$name is not square"}
                lappend caps [list $name [size_of $words w] $top $bottom]
            }
            default {error "$name: no generator for $model"}
        }
    }
    set pmos [lsort -index 7 $pmos]

    # Left to right, 0.35 um between rings, 2 um around each well
    set row {}
    set cursor 0.0
    set last ""
    foreach entry [concat $nmos $pmos] {
        lassign $entry name type w nf drain gate source body l
        set half [mos_half_width $nf $l]
        set gap [expr {$last eq "" ? 0 : ($type eq "pmos" || $last eq "pmos" ? 2.0 : 0.35)}]
        set x [grid [expr {$cursor + $gap + $half}]]
        lappend row [list mos $name $x $type $w $nf $drain $gate $source $body $l]
        set cursor [expr {$x + $half}]
        set last $type
    }
    foreach entry $caps {
        lassign $entry name side top bottom
        set half [expr {$side / 2.0 + 0.6}]
        set x [grid [expr {$cursor + 2.0 + $half}]]
        lappend row [list cap $name $x $side $top $bottom]
        set cursor [expr {$x + $half}]
    }

    # Gates, rings and capacitor tops above, drains, sources and capacitor bottoms below
    set above {}
    set below {}
    foreach device $row {
        lassign [device_terminals $device] terminals
        foreach terminal $terminals {
            lassign $terminal side - - net
            if {$side in {down below}} {
                if {$net ni $below} {lappend below $net}
            } elseif {$net ni $above} {
                lappend above $net
            }
        }
    }
    return [list $ports $row [lreverse $above] $below]
}

load bootsw -force
set port_count 0
lassign [netlist_row bootsw.spice bootsw] bootsw_ports bootsw_devices above below
set layout [build_stack [list [list channel $above] [list row $bootsw_devices upright] [list channel $below]] \
    {} $bootsw_ports]
finish_cell bootsw $layout
save bootsw

# CAPACITOR ARRAY GEOMETRY
# Columns 0 and 5 and rows 0 and 9 are dummies. Each active column is one summing node, its
# Cs and Cf units in the order Cs Cf Cf Cs Cs Cf Cf Cs from the bottom, so that both share the
# column's centre. P and N columns alternate and mirror about the centre line.
set columns {1 {A P} 2 {B N} 3 {B P} 4 {A N}}
proc column_x {c} {
    global unit_pitch
    return [expr {($c - 2.5) * $unit_pitch}]
}
proc row_y {r} {
    global unit_pitch
    return [expr {($r - 4.5) * $unit_pitch}]
}
set plate_half [expr {$unit_side / 2.0 + 0.6}]
set line_offset [expr {$unit_side / 2.0 + 0.3}]
set array_top [expr {[row_y 9] + $plate_half}]
set array_bottom [expr {[row_y 0] - $plate_half}]

# Bottom-plate lines: Cs on the left margin of a P column, mirrored for N.
set bottom_lines {}
dict for {c bank_side} $columns {
    lassign $bank_side bank side
    set x [column_x $c]
    set sign [expr {$side eq "P" ? -1 : 1}]
    dict set bottom_lines S$bank$side [expr {$x + $sign * $line_offset}]
    dict set bottom_lines F$bank$side [expr {$x - $sign * $line_offset}]
}

# Links from the top-plate switches to the bottom-plate switches, left of the array
set link_x {}
set x [expr {[column_x 0] - $plate_half - 4.5}]
foreach net {VSS OA_RST} {
    dict set link_x $net $x
    set x [expr {$x - $track_pitch}]
}
set dummy_x [expr {[column_x 0] - $plate_half - 2.0}]

# TOP-PLATE SWITCHES
load mdac_core_top -force
set top_devices {}
dict for {c bank_side} $columns {
    lassign $bank_side bank side
    set x [column_x $c]
    set sign [expr {$side eq "P" ? -1 : 1}]
    set input [expr {$side eq "P" ? "OPN" : "OPP"}]
    lappend top_devices [list mos MT$bank$side [expr {$x + 2.3 * $sign}] nmos 4 4 T$bank$side ${bank}_TOP VCMI VSS]
    lappend top_devices [list mos MO$bank$side [expr {$x - 2.3 * $sign}] nmos 4 4 T$bank$side ${bank}_OPIN $input VSS]
}
set reset_x [column_x 0]
lappend top_devices [list mos MRP $reset_x nmos 2 2 OPP OA_RST VCMI VSS]
lappend top_devices [list mos MRN [expr {-$reset_x}] nmos 2 2 OPN OA_RST VCMI VSS]

set summing_x {}
dict for {c bank_side} $columns {
    set sign [expr {[lindex $bank_side 1] eq "P" ? -1 : 1}]
    dict set summing_x T[join $bank_side ""] [expr {[column_x $c] + $sign * 2.98}]
}
set top_row [build_stack [list \
    {channel {VSS OA_RST B_OPIN B_TOP A_OPIN A_TOP}} \
    [list row $top_devices upright] \
    {channel {OPN OPP VCMI {TAP TBN TBP TAN}}}] \
    [dict merge $summing_x $link_x]]
save mdac_core_top

# BOTTOM-PLATE SWITCHES
# Two rows share the channel of the bottom plates. The row nearer the array leaves a corridor
# at the centre for the bottom-plate lines, where the DAC switches stand. Each N device sits at
# the mirror position of its P device.
load mdac_core_switches -force
lassign $cell_box(bootsw) bx1 by1 bx2 by2
set p_dac {
    {XDNAP nmos 4 3 SAP A_DN VREFN VSS}
    {XDPAP pmos 5 6 SAP A_DPB VREFP AVDD}
    {XDNBP nmos 4 3 SBP B_DN VREFN VSS}
    {XDPBP pmos 5 6 SBP B_DPB VREFP AVDD}
}
set n_dac {
    {XDPAN nmos 4 3 SAN A_DP VREFN VSS}
    {XDNAN pmos 5 6 SAN A_DNB VREFP AVDD}
    {XDPBN nmos 4 3 SBN B_DP VREFN VSS}
    {XDNBN pmos 5 6 SBN B_DNB VREFP AVDD}
}
# The switches to the op-amp outputs stand nearest the centre, where the reset switch
# joins OUTP and OUTN, to keep the output tracks short.
set p_near {
    {XOSAP {A OUTP B SAP CK A_CSO}}
    {XISAP {A INP B SAP CK A_IN}}
    {XOSBP {A OUTP B SBP CK B_CSO}}
    {XDZAP {A VCM B SAP CK A_DZ}}
}
set n_near {
    {XOSAN {A OUTN B SAN CK A_CSO}}
    {XISAN {A INN B SAN CK A_IN}}
    {XOSBN {A OUTN B SBN CK B_CSO}}
    {XDZAN {A VCM B SAN CK A_DZ}}
}
set p_far {
    {XOFAP {A OUTP B FAP CK A_CFO}}
    {XIFAP {A INP B FAP CK A_IN}}
    {XOFBP {A OUTP B FBP CK B_CFO}}
    {XDZBP {A VCM B SBP CK B_DZ}}
}
set n_far {
    {XOFAN {A OUTN B FAN CK A_CFO}}
    {XIFAN {A INN B FAN CK A_IN}}
    {XOFBN {A OUTN B FBN CK B_CFO}}
    {XDZBN {A VCM B SBN CK B_DZ}}
}

# DAC switches from the centre outwards, then switched cells beyond the corridor
proc mirrored_row {p_mos n_mos p_cells n_cells start} {
    global bx1 bx2
    set devices {}
    set cursor -1.0
    foreach p $p_mos n $n_mos {
        set gap [expr {[lindex $p 1] eq "pmos" ? 2.0 : 1.5}]
        set half [mos_half_width [lindex $p 3]]
        set x [grid [expr {$cursor - $gap - $half}]]
        set cursor [expr {$x - $half}]
        lappend devices [list mos [lindex $p 0] $x {*}[lrange $p 1 end]]
        lappend devices [list mos [lindex $n 0] [expr {-$x}] {*}[lrange $n 1 end]]
    }
    set cursor [expr {min($cursor, -$start)}]
    foreach p $p_cells n $n_cells {
        set x [grid [expr {$cursor - 1.5 - $bx2}]]
        set cursor [expr {$x + $bx1}]
        set supplies {CHARGE AVDD_GATED AVDD AVDD VSS VSS}
        lappend devices [list cell [lindex $p 0] $x bootsw [concat [lindex $p 1] $supplies]]
        lappend devices [list cell [lindex $n 0] [grid [expr {-$x - $bx1 - $bx2}]] bootsw [concat [lindex $n 1] $supplies]]
    }
    return $devices
}
set corridor [expr {[column_x 0] + $plate_half + 1.0}]
set far_row [mirrored_row {} {} $p_far $n_far [expr {($bx2 - $bx1) / 2.0 + 1.5}]]
lappend far_row [list cell Xrst [grid [expr {-($bx1 + $bx2) / 2.0}]] bootsw \
    {A OUTP B OUTN CK OA_RST CHARGE AVDD_GATED AVDD AVDD VSS VSS}]
set switch_row [build_stack [list \
    {channel {AVDD_GATED AVDD VSS OA_RST B_CFO B_DZ A_CFO A_IN}} \
    [list row $far_row upright] \
    {channel {VREFP VREFN VCM INP INN OUTP OUTN SBP SBN FBP FBN SAP SAN FAP FAN}} \
    [list row [mirrored_row $p_dac $n_dac $p_near $n_near [expr {-$corridor}]] flipped] \
    {channel {A_IN A_CSO A_DZ B_CSO A_DP A_DPB A_DN A_DNB B_DP B_DPB B_DN B_DNB AVDD_GATED AVDD OA_RST VSS}}] \
    [dict merge $bottom_lines $link_x [list VSS [list [dict get $link_x VSS] $dummy_x]]]]
save mdac_core_switches

# TOP CELL
load mdac_core -force
set port_count 0
set top_channel [lindex [dict get $top_row channels] end]
set switch_channel [lindex [dict get $switch_row channels] 1]
set link_channel [lindex [dict get $switch_row channels] end]
set top_y [expr {$array_top + 3.0 - [dict get $top_row tracks $top_channel TAP]}]
set switch_y [expr {$array_bottom - 3.0 + [dict get $switch_row tracks $link_channel VSS]}]
place mdac_core_top 0 $top_y
place mdac_core_switches 0 $switch_y v
proc top_track {net {channel ""}} {
    global top_row top_y top_channel
    if {$channel eq ""} {set channel $top_channel}
    return [expr {$top_y + [dict get $top_row tracks $channel $net]}]
}
proc switch_track {net {channel ""}} {
    global switch_row switch_y switch_channel
    if {$channel eq ""} {set channel $switch_channel}
    return [expr {$switch_y - [dict get $switch_row tracks $channel $net]}]
}

# Units, each its own instance for its own mismatch. The top dummies of the active columns
# have their top contact on the side away from the summing-node strap, which passes over them.
set unit [device_def cap $unit_side 100]
for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        if {$r == 9 && [dict exists $columns $c]} {
            set coverage [string map {P -30 N +30} [lindex [dict get $columns $c] 1]]
            place [device_def cap $unit_side $coverage] [column_x $c] [row_y $r]
        } else {
            place $unit [column_x $c] [row_y $r]
        }
    }
}

# Active units: bottom plates down to their lines
set order {S F F S S F F S}
dict for {c bank_side} $columns {
    lassign $bank_side bank side
    set x [column_x $c]
    set sign [expr {$side eq "P" ? -1 : 1}]
    for {set r 1} {$r <= 8} {incr r} {
        set line [dict get $bottom_lines [lindex $order [expr {$r - 1}]]$bank$side]
        cut 4 $line [row_y $r]
    }

    # Summing node: one TopMetal1 strap along the column's outer side, over the top dummy
    # and down to its track above the array
    set strap_x [expr {$x + $sign * 2.98}]
    set track [top_track T$bank$side]
    vline m6 $strap_x [expr {[row_y 1] - $unit_side / 2.0 + 0.3}] [expr {$track + 0.85}] 1.64
    stack 3 6 $strap_x $track

    # Top dummy: its contact shorted to its plate beyond the array's edge
    set tab_x [expr {$x - $sign * 2.7}]
    set tab_y [expr {[row_y 9] + $plate_half + 1.7}]
    vline m6 $tab_x [row_y 9] [expr {$tab_y + 0.85}] 1.7
    vline m5 $tab_x [expr {[row_y 9] + $plate_half - 0.1}] [expr {$tab_y + 0.5}] 1.0
    stack 5 6 $tab_x $tab_y
}
dict for {net x} $bottom_lines {
    set track [switch_track $net]
    vline m4 $x [expr {[row_y 8] + 0.2}] [expr {$track - 0.15}] $track_width
    cut 3 $x $track
}

# Dummy ring to VSS, top and bottom plates shorted
set gap_half [expr {$unit_pitch / 2.0}]
foreach c {0 5} {
    set x [column_x $c]
    vline m6 $x [row_y 0] [row_y 9] 3.0
    for {set r 0} {$r < 9} {incr r} {
        vline m5 $x [expr {[row_y $r] + $plate_half - 0.1}] [expr {[row_y [expr {$r + 1}]] - $plate_half + 0.1}] 2.0
    }
}
for {set c 0} {$c < 5} {incr c} {
    foreach r {0 9} {
        hline m5 [row_y $r] [expr {[column_x $c] + $plate_half - 0.1}] [expr {[column_x [expr {$c + 1}]] - $plate_half + 0.1}] 2.0
    }
}
hline m6 [row_y 0] [expr {$dummy_x - 0.85}] [column_x 5] 3.0
hline m5 [row_y 0] [expr {$dummy_x - 0.5}] [expr {[column_x 0] - $plate_half + 0.1}] 1.0
stack 4 6 $dummy_x [row_y 0]
vline m4 $dummy_x [row_y 0] [expr {[switch_track VSS $link_channel] - 0.15}] $track_width
cut 3 $dummy_x [switch_track VSS $link_channel]

# Links between the channels
dict for {net x} $link_x {
    set upper [top_track $net [lindex [dict get $top_row channels] 0]]
    set lower [switch_track $net $link_channel]
    vline m4 $x [expr {$lower - 0.15}] [expr {$upper + 0.15}] $track_width
    cut 3 $x $upper
    cut 3 $x $lower
}

# PORTS
# Each port is labelled on a Metal3 patch drawn over the left end of one of its tracks.
proc top_port {net y x} {
    square m3 [expr {$x - 0.1}] $y 0.3
    port_label $net m3 [expr {$x - 0.1}] $y
}
foreach net {INP INN VREFP VREFN VCM VCMI OPP OPN OUTP OUTN
             A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
             B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST AVDD_GATED AVDD VSS} {
    set done 0
    foreach channel [dict get $top_row channels] {
        if {!$done && [dict exists $top_row ends $channel $net]} {
            top_port $net [top_track $net $channel] [lindex [dict get $top_row ends $channel $net] 0]
            set done 1
        }
    }
    foreach channel [dict get $switch_row channels] {
        if {!$done && [dict exists $switch_row ends $channel $net]} {
            top_port $net [switch_track $net $channel] [lindex [dict get $switch_row ends $channel $net] 0]
            set done 1
        }
    }
}
save mdac_core
writeall force
