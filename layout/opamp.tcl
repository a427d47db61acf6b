# Javrel op-amp layout

# Snap a length in um to the 5 nm grid
proc opamp_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in um
proc opamp_rect {layer x1 y1 x2 y2} {
    set xa [opamp_grid [expr {min($x1, $x2)}]]
    set xb [opamp_grid [expr {max($x1, $x2)}]]
    set ya [opamp_grid [expr {min($y1, $y2)}]]
    set yb [opamp_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a square of side size centred on (x, y)
proc opamp_square {layer x y size} {
    set half [expr {$size / 2.0}]
    opamp_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw one via with its landing pads
proc opamp_via {cut x y} {
    switch $cut {
        via1 {
            opamp_square metal1 $x $y 0.32
            opamp_square metal2 $x $y 0.32
            opamp_square via1 $x $y 0.26
        }
        via2 {
            opamp_square metal2 $x $y 0.4
            opamp_square metal3 $x $y 0.4
            opamp_square via2 $x $y 0.28
        }
        via3 {
            opamp_square metal3 $x $y 0.42
            opamp_square metal4 $x $y 0.4
            opamp_square via3 $x $y 0.32
        }
    }
}

# Draw the vias from metal bottom up to metal top at (x, y)
proc opamp_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        opamp_via via$level $x $y
    }
    if {$bottom <= 3 && $top >= 3} {
        opamp_square metal3 $x $y 0.5
    }
}

# Make a generated device and place its origin at (x, y) um
proc opamp_device {name device parameters x y {orient 0}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    getcell $def $orient child 0 0 parent [opamp_grid $x]um [opamp_grid $y]um
    identify $name
    select clear
    return $def
}

# Draw one row of fingers and wire it to horizontal metal2 tracks.
# tracks maps a net to {y xl xr}, or to {rail y} for strips run straight out to a tap
# ring in metal1. Gate contacts sit above the diffusion, or below it with flip set. A
# gate whose net is that of the outer strip beside it (a dummy or a diode) is tied to
# that strip; a net named like dc2:gate gives a gate its own track. A strip meets its
# track inside the diffusion or beyond it, on the side away from the gates.
proc opamp_mos_row {name device w l x0 y0 strips gates tracks {flip 0}} {
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "$name: $nf fingers need [expr {$nf + 1}] strips"
    }
    set pmos [string match p* $device]
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0

    # Place the device by its diffusion centre
    # Without bottom gate contacts the generator shifts the diffusion off its origin.
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set gate_offset [expr {$pmos ? 0.235 : 0.19}]
    set sign [expr {$flip ? -1.0 : 1.0}]
    opamp_device $name sky130_fd_pr__$device $parameters $x0 [expr {$y0 + $sign * $shift}] [expr {$flip ? "v" : "0"}]

    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set pad_low [expr {$half + $gate_offset - 0.03}]
    set pad_high [expr {$half + $gate_offset + 0.2}]
    set first [expr {$x0 - $nf * $pitch / 2.0}]

    # Draw the tracks used by this row
    foreach net [lsort -unique [concat $strips $gates]] {
        if {[dict exists $tracks $net] && [lindex [dict get $tracks $net] 0] ne "rail"} {
            lassign [dict get $tracks $net] y xl xr
            opamp_rect metal2 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
        }
    }

    # Connect the strips
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        set x [expr {$first + $k * $pitch}]
        if {![dict exists $tracks $net]} {
            error "$name: strip $k on $net has no track"
        }
        set track [dict get $tracks $net]
        if {[lindex $track 0] eq "rail"} {
            set y [lindex $track 1]
            opamp_rect metal1 [expr {$x - 0.13}] [expr {$y0 - $sign * ($half - 0.2)}] [expr {$x + 0.13}] $y
            continue
        }
        set y [lindex $track 0]
        set r [expr {$sign * ($y - $y0)}]
        if {$r > $half - 0.16} {
            error "$name: the track of $net at $y is on the gate side"
        }
        if {$r < -$half + 0.16} {
            opamp_rect metal1 [expr {$x - 0.13}] [expr {$y0 - $sign * ($half - 0.2)}] [expr {$x + 0.13}] [expr {$y - $sign * 0.16}]
        }
        opamp_via via1 $x $y
        opamp_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }

    # Connect the gates
    for {set i 0} {$i < $nf} {incr i} {
        set net [lindex $gates $i]
        set left [expr {$first + $i * $pitch}]
        set right [expr {$left + $pitch}]
        set centre [expr {($left + $right) / 2.0}]
        set inner [expr {$y0 + $sign * ($half - 0.3)}]
        set outer [expr {$y0 + $sign * $pad_high}]
        if {$i == 0 && $net eq [lindex $strips 0]} {
            opamp_rect metal1 [expr {$left - 0.115}] $inner [expr {$left + 0.445}] $outer
        } elseif {$i == $nf - 1 && $net eq [lindex $strips end]} {
            opamp_rect metal1 [expr {$right - 0.445}] $inner [expr {$right + 0.115}] $outer
        } else {
            if {![dict exists $tracks $net]} {
                error "$name: gate $i on $net has no track"
            }
            set y [lindex [dict get $tracks $net] 0]
            if {$sign * ($y - $y0) < $pad_low + 0.16} {
                error "$name: the track of gate net $net at $y is not beyond the gate contacts"
            }
            opamp_rect metal1 [expr {$centre - 0.16}] [expr {$y0 + $sign * $pad_low}] [expr {$centre + 0.16}] [expr {$y + $sign * 0.16}]
            opamp_via via1 $centre $y
        }
    }
    return [list [expr {$first - 0.145}] [expr {$first + $nf * $pitch + 0.145}]]
}

# Strip and gate nets of a row of two-finger units that share their source strips.
# pattern names the unit order (A or B), each part repeated count times, with a
# dummy finger tied to the source at each end.
proc opamp_unit_row {pattern count drain_a drain_b gate_a gate_b source} {
    set strips [list $source $source]
    set gates [list $source]
    foreach part [split $pattern ""] {
        for {set u 0} {$u < $count} {incr u} {
            if {$part eq "A"} {
                lappend strips $drain_a $source
                lappend gates $gate_a $gate_a
            } else {
                lappend strips $drain_b $source
                lappend gates $gate_b $gate_b
            }
        }
    }
    lappend strips $source
    lappend gates $source
    return [list $strips $gates]
}

# Draw one straight tap strip (p in the substrate, n in a well) over the rectangle
proc opamp_tap {kind xa ya xb yb} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    opamp_rect $diff $xa $ya $xb $yb
    if {($xb - $xa) > ($yb - $ya)} {
        set ym [expr {($ya + $yb) / 2.0}]
        set xa [expr {$xa + 0.14}]
        set xb [expr {$xb - 0.14}]
        opamp_rect locali [expr {$xa - 0.08}] [expr {$ym - 0.085}] [expr {$xb + 0.08}] [expr {$ym + 0.085}]
        opamp_rect $cont $xa [expr {$ym - 0.085}] $xb [expr {$ym + 0.085}]
        opamp_rect viali $xa [expr {$ym - 0.085}] $xb [expr {$ym + 0.085}]
        opamp_rect metal1 [expr {$xa - 0.06}] [expr {$ym - 0.145}] [expr {$xb + 0.06}] [expr {$ym + 0.145}]
    } else {
        set xm [expr {($xa + $xb) / 2.0}]
        set ya [expr {$ya + 0.14}]
        set yb [expr {$yb - 0.14}]
        opamp_rect locali [expr {$xm - 0.085}] [expr {$ya - 0.08}] [expr {$xm + 0.085}] [expr {$yb + 0.08}]
        opamp_rect $cont [expr {$xm - 0.085}] $ya [expr {$xm + 0.085}] $yb
        opamp_rect viali [expr {$xm - 0.085}] $ya [expr {$xm + 0.085}] $yb
        opamp_rect metal1 [expr {$xm - 0.145}] [expr {$ya - 0.06}] [expr {$xm + 0.145}] [expr {$yb + 0.06}]
    }
}

# Draw a tap ring 0.45 um wide whose inner edge lies on the box
proc opamp_ring {kind x1 y1 x2 y2} {
    opamp_tap $kind [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] $x1 [expr {$y2 + 0.45}]
    opamp_tap $kind $x2 [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    opamp_tap $kind [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] $y1
    opamp_tap $kind [expr {$x1 - 0.45}] $y2 [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
}

# Draw nx equal segments of high-resistance poly centred on (x0, y0) and return the
# centre x of every segment. Heads are joined and routed by the caller.
proc opamp_res_array {name device l nx x0 y0} {
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    dict set parameters l $l
    dict set parameters nx $nx
    dict set parameters guard 0
    opamp_device $name sky130_fd_pr__$device $parameters $x0 $y0
    set pitch [expr {$device eq "res_high_po_0p35" ? 0.83 : 1.17}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend xs [expr {$x0 + ($k - ($nx - 1) / 2.0) * $pitch}]
    }
    return $xs
}

# Join the heads of two neighbouring segments in metal1. end is +1 for the upper
# heads and -1 for the lower ones.
proc opamp_res_bridge {xa xb y0 l end half} {
    set inner [expr {$y0 + $end * ($l / 2.0 + 1.55)}]
    set outer [expr {$y0 + $end * ($l / 2.0 + 2.05)}]
    opamp_rect metal1 [expr {min($xa, $xb) - $half}] $inner [expr {max($xa, $xb) + $half}] $outer
}

# Run a metal1 stub from a segment head out to a metal2 track at y and drop a via
proc opamp_res_stub {x y0 l end y} {
    opamp_rect metal1 [expr {$x - 0.13}] [expr {$y0 + $end * ($l / 2.0 + 1.8)}] [expr {$x + 0.13}] [expr {$y + $end * 0.16}]
    opamp_via via1 $x $y
}

# Track description {y xl xr} at offset dy from a row centre
proc opamp_t {y dy xl xr} {
    return [list [expr {$y + $dy}] $xl $xr]
}

# Metal2 track from xa to xb centred on y
proc opamp_track {xa xb y} {
    opamp_rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}

# Wire two resistors interleaved in two-segment units, units listing the owner (A or B)
# of each unit after one dummy segment. A unit is joined at its near heads; units of one
# resistor are joined at the far heads (end), on track level 0 (A) or 1 (B) unless
# they touch. Returns the free far heads: A first, A last, B first, B last.
proc opamp_res_units {xs units y0 l end levels half} {
    set heads {A {} B {}}
    for {set u 0} {$u < [llength $units]} {incr u} {
        set owner [lindex $units $u]
        set left [lindex $xs [expr {1 + 2 * $u}]]
        set right [lindex $xs [expr {2 + 2 * $u}]]
        opamp_res_bridge $left $right $y0 $l [expr {-$end}] $half
        dict lappend heads $owner [list $u $left $right]
    }
    set ends {}
    foreach owner {A B} level [lrange $levels 0 1] {
        set list [dict get $heads $owner]
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            lassign [lindex $list $i] ua la ra
            lassign [lindex $list [expr {$i + 1}]] ub lb rb
            if {$ub == $ua + 1} {
                opamp_res_bridge $ra $lb $y0 $l $end $half
            } else {
                opamp_res_stub $ra $y0 $l $end $level
                opamp_res_stub $lb $y0 $l $end $level
                opamp_track $ra $lb $level
            }
        }
        lappend ends [lindex $list 0 1] [lindex $list end 2]
    }
    return $ends
}

# Tie a dummy segment's head to a tap strip at x in metal1
proc opamp_res_tie {x y0 l end half tap} {
    set inner [expr {$y0 + $end * ($l / 2.0 + 0.5)}]
    set outer [expr {$y0 + $end * ($l / 2.0 + 1.5)}]
    if {$tap < $x} {
        opamp_rect metal1 [expr {$tap - 0.145}] $inner [expr {$x + $half}] $outer
    } else {
        opamp_rect metal1 [expr {$x - $half}] $inner [expr {$tap + 0.145}] $outer
    }
}

# Place a column of ny unit MIM capacitors centred on (x, y)
proc opamp_mim {name w l ny x y {orient 0}} {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters ny $ny
    opamp_device $name sky130_fd_pr__cap_mim_m3_1 $parameters $x $y $orient
}

# Drop a via2 from a metal2 track onto the metal3 trunk at x, and note the reach
proc opamp_drop {reach_name x y} {
    upvar $reach_name reach
    opamp_via via2 $x $y
    dict lappend reach $x $y
}

# Label a port on a metal rectangle
proc opamp_port {name layer x1 y1 x2 y2} {
    opamp_rect $layer $x1 $y1 $x2 $y2
    box [opamp_grid $x1]um [opamp_grid $y1]um [opamp_grid $x2]um [opamp_grid $y2]um
    label $name c $layer
    port make
}

# Draw the cell opamp from the kit's device generators
proc draw_opamp {} {
    if {[cellname list exists opamp] ne "0"} {
        cellname delete opamp
    }
    cellname create opamp
    load opamp
    set reach {}

    # Assign the metal3 trunks, mirrored about x = 0
    set left {tail nbias g1 mid vcm inp d1p outp}
    set right {tail rd dc2 cmo cmc inn d1n outn}
    set trunk {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {29.6 + 0.8 * $k}]
        dict set trunk [lindex $left $k] [expr {-$x}]
        dict set trunk [lindex $right $k] $x
    }
    dict set trunk tail_left -29.6
    dict set trunk tail_right 29.6
    set edge 26.525

    # Draw RS, wired from below
    # Its terminals and long joins run under it, clear of the RCM terminals above.
    set rs_y 14.325
    set rs [opamp_res_array RS res_high_po_0p35 13.75 34 -11.63 $rs_y]
    set ends [opamp_res_units $rs {A B B A A B B A A B B A A B B A} $rs_y 13.75 -1 {4.85 4.25} 0.125]
    lassign $ends first_a last_a first_b last_b
    opamp_res_stub $first_a $rs_y 13.75 -1 4.85
    opamp_track [dict get $trunk outp] $first_a 4.85
    opamp_drop reach [dict get $trunk outp] 4.85
    opamp_res_stub $last_a $rs_y 13.75 -1 3.65
    opamp_res_stub $first_b $rs_y 13.75 -1 3.65
    opamp_track [dict get $trunk mid] $last_a 3.65
    opamp_drop reach [dict get $trunk mid] 3.65
    opamp_res_stub $last_b $rs_y 13.75 -1 4.25
    opamp_track $last_b [dict get $trunk outn] 4.25
    opamp_drop reach [dict get $trunk outn] 4.25
    foreach end {1 -1} {
        opamp_res_tie [lindex $rs 0] $rs_y 13.75 $end 0.125 -$edge
        opamp_res_tie [lindex $rs end] $rs_y 13.75 $end 0.125 3.265
    }

    # Draw RCM as a meander
    set rcm [opamp_res_array RCM res_high_po_0p69 14 12 18.72 $rs_y]
    for {set k 1} {$k < 10} {incr k} {
        set end [expr {$k % 2 ? -1 : 1}]
        opamp_res_bridge [lindex $rcm $k] [lindex $rcm [expr {$k + 1}]] $rs_y 14 $end 0.295
    }
    opamp_res_stub [lindex $rcm 10] $rs_y 14 1 23.925
    opamp_track [lindex $rcm 10] [dict get $trunk cmo] 23.925
    opamp_drop reach [dict get $trunk cmo] 23.925
    foreach end {1 -1} {
        opamp_res_tie [lindex $rcm 0] $rs_y 14 $end 0.295 10.915
        opamp_res_tie [lindex $rcm end] $rs_y 14 $end 0.295 $edge
    }

    # Take cm1 up to the CCM top plate
    set cm1_x [lindex $rcm 1]
    opamp_res_stub $cm1_x $rs_y 14 1 23.925
    opamp_rect metal2 [expr {$cm1_x - 0.15}] 23.925 [expr {$cm1_x + 0.15}] 31.8
    opamp_stack $cm1_x 31.8 2 4
    opamp_rect metal4 [expr {$cm1_x - 0.2}] 31.6 [expr {$cm1_x + 0.2}] 33.2

    # Draw RL, wired from above
    set rl_y 38.5
    set rl [opamp_res_array RL res_high_po_0p35 23.75 42 0 $rl_y]
    set ends [opamp_res_units $rl {A B B A A B B A A B B A A B B A A B B A} $rl_y 23.75 1 {52.975 53.575} 0.125]
    lassign $ends first_a last_a first_b last_b
    opamp_res_stub $first_a $rl_y 23.75 1 52.975
    opamp_track [dict get $trunk d1p] $first_a 52.975
    opamp_drop reach [dict get $trunk d1p] 52.975
    opamp_res_stub $last_a $rl_y 23.75 1 54.175
    opamp_res_stub $first_b $rl_y 23.75 1 54.175
    opamp_track [dict get $trunk g1] $last_a 54.175
    opamp_drop reach [dict get $trunk g1] 54.175
    opamp_res_stub $last_b $rl_y 23.75 1 53.575
    opamp_track $last_b [dict get $trunk d1n] 53.575
    opamp_drop reach [dict get $trunk d1n] 53.575
    foreach end {1 -1} {
        opamp_res_tie [lindex $rl 0] $rl_y 23.75 $end 0.125 -$edge
        opamp_res_tie [lindex $rl end] $rl_y 23.75 $end 0.125 $edge
    }

    # Set the row centres from the band upwards
    # The tap bar between the input-pair rows keeps every NMOS within 15 um of a tap (LU.2).
    set small 58.0
    set tail_row 62.45
    set pair_low 68.65
    set bar [expr {$pair_low + 3.5}]
    set pair_high [expr {$bar + 2.95}]
    set sink [expr {$pair_high + 4.6}]
    set second [expr {$sink + 4.1}]
    set nmos_top [expr {$second + 3.1}]
    set pmos_bottom [expr {$nmos_top + 1.5}]
    set output [expr {$pmos_bottom + 4.0}]
    set load [expr {$output + 6.92}]
    set bias [expr {$load + 5.94}]
    set pmos_top [expr {$bias + 2.5}]
    set top [expr {$pmos_top + 2.69}]

    # Ring the band and the NMOS block with substrate taps
    opamp_ring p -26.3 2.9 26.3 $nmos_top
    opamp_tap p -26.75 54.9 26.75 55.35
    opamp_tap p -26.75 $bar 26.75 [expr {$bar + 0.45}]
    opamp_tap p 3.04 2.45 3.49 23.8
    opamp_tap p 10.69 2.45 11.14 23.8

    # Draw the CMFB pair MC1/MC2 and its tail MCT
    set y $small
    set tracks [dict create vss [list rail 55.125] ctail [opamp_t $y -0.7 -13.8 16.1] nbias [opamp_t $y 1.925 -30.4 -11.0]]
    opamp_mos_row MCT nfet_01v8 0.8 2 -12.5 $y {vss ctail} {nbias} $tracks
    lassign [opamp_unit_row AB 1 cmo dc2 mid vcm ctail] strips gates
    set tracks [dict create ctail [opamp_t $y -0.7 -13.8 16.1] cmo [opamp_t $y -1.3 -10.0 32.0] \
        dc2 [opamp_t $y -1.9 -10.0 31.2] mid [opamp_t $y 0.725 -32.0 16.1] vcm [opamp_t $y 1.325 -32.8 16.1]]
    opamp_mos_row MC nfet_01v8_lvt 0.5 4 3.0 $y $strips $gates $tracks
    foreach {net dy} {nbias 1.925 cmo -1.3 dc2 -1.9 mid 0.725 vcm 1.325} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the replica pair MR1/MR2 between the tail halves, with MNB and MRT
    set y $tail_row
    set vss [opamp_t $y -1.2 -$edge $edge]
    set gate_bias [opamp_t $y 2.325 -30.4 13.2]
    opamp_mos_row MTL nfet_01v8 4 1 -11.0 $y {vss tail vss tail} {nbias nbias nbias} \
        [dict create vss $vss tail [opamp_t $y 0 -29.6 -8.9] nbias $gate_bias]
    opamp_mos_row MNB nfet_01v8 4 1 -6.0 $y {vss nbias} {nbias} \
        [dict create vss $vss nbias [opamp_t $y 1.2 -30.4 -5.2]]
    opamp_mos_row MR nfet_01v8_lvt 4 1 0 $y {rtail rtail rd rtail rd rtail rtail} {rtail inp inn inn inp rtail} \
        [dict create rtail [opamp_t $y 0 -4.1 6.9] rd [opamp_t $y 1.2 -4.1 30.4] \
            inp [opamp_t $y 2.925 -33.6 4.1] inn [opamp_t $y 3.525 -4.1 33.6]]
    opamp_mos_row MRT nfet_01v8 2 1 6.0 $y {rtail vss} {nbias} \
        [dict create vss $vss rtail [opamp_t $y 0 -4.1 6.9] nbias $gate_bias]
    opamp_mos_row MTR nfet_01v8 4 1 11.0 $y {tail vss tail vss} {nbias nbias nbias} \
        [dict create vss $vss tail [opamp_t $y 0 8.9 29.6] nbias $gate_bias]
    opamp_via via1 -$edge [expr {$y - 1.2}]
    opamp_via via1 $edge [expr {$y - 1.2}]
    foreach {net dy} {tail_left 0 tail_right 0 nbias 1.2 nbias 2.325 rd 1.2 inp 2.925 inn 3.525} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the input pair M1/M2, ABBA over BAAB
    foreach y [list $pair_low $pair_high] pattern {ABBA BAAB} name {M12A M12B} \
            lower {d1p d1n} upper {d1n d1p} near {inp inn} far {inn inp} {
        lassign [opamp_unit_row $pattern 3 d1p d1n inp inn tail] strips gates
        set span [dict create d1p {-34.4 16.9} d1n {-16.9 34.4} inp {-33.6 16.9} inn {-16.9 33.6}]
        opamp_mos_row $name nfet_01v8_lvt 4 1 0 $y $strips $gates \
            [dict create $lower [opamp_t $y -1.2 {*}[dict get $span $lower]] tail [opamp_t $y 0 -29.6 29.6] \
                $upper [opamp_t $y 1.2 {*}[dict get $span $upper]] \
                $near [opamp_t $y 2.325 {*}[dict get $span $near]] $far [opamp_t $y 2.925 {*}[dict get $span $far]]]
        foreach {net dy} [list $lower -1.2 tail_left 0 tail_right 0 $upper 1.2 $near 2.325 $far 2.925] {
            opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
        }
    }

    # Draw the CMFB sinks MS1/MS2, ABBA by finger
    # MS1 drains on the outer strips, so the dummies get their own diffusion to keep them off d1p.
    set y $sink
    set vss [opamp_t $y 0 -$edge $edge]
    opamp_mos_row MS nfet_01v8 2 8 0 $y {d1p vss d1n vss d1p} {cmc cmc cmc cmc} \
        [dict create vss $vss d1p [opamp_t $y -0.6 -34.4 16.8] d1n [opamp_t $y 0.6 -0.3 34.4] \
            cmc [opamp_t $y 1.325 -16.8 32.8]]
    opamp_mos_row MSDL nfet_01v8 2 8 -21.415 $y {vss vss} {vss} [dict create vss $vss]
    opamp_mos_row MSDR nfet_01v8 2 8 21.415 $y {vss vss} {vss} [dict create vss $vss]
    opamp_via via1 -$edge $y
    opamp_via via1 $edge $y
    foreach {net dy} {d1p -0.6 d1n 0.6 cmc 1.325} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the second-stage sinks M5/M6
    set y $second
    lassign [opamp_unit_row ABBAABBA 1 outp outn nbias nbias vss] strips gates
    opamp_mos_row M56 nfet_01v8 4.25 1 0 $y $strips $gates \
        [dict create vss [opamp_t $y -1.2 -$edge $edge] outp [opamp_t $y 0 -35.2 11.8] \
            outn [opamp_t $y 1.2 -11.8 35.2] nbias [opamp_t $y 2.45 -30.4 11.8]]
    opamp_via via1 -$edge [expr {$y - 1.2}]
    opamp_via via1 $edge [expr {$y - 1.2}]
    foreach {net dy} {outp 0 outn 1.2 nbias 2.45} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Put the PMOS block in one well with its ring
    opamp_rect nwell -27.15 [expr {$pmos_bottom - 0.85}] 27.15 [expr {$pmos_top + 0.85}]
    opamp_ring n -26.3 $pmos_bottom 26.3 $pmos_top

    # Draw the second stage M3/M4
    set y $output
    lassign [opamp_unit_row ABBAABBAABBAABBA 1 outp outn d1p d1n vdd] strips gates
    opamp_mos_row M34 pfet_01v8 7 1 0 $y $strips $gates \
        [dict create vdd [opamp_t $y -2.0 -$edge $edge] outp [opamp_t $y 0 -35.2 22.1] \
            outn [opamp_t $y 2.0 -22.1 35.2] d1p [opamp_t $y 3.87 -34.4 22.1] d1n [opamp_t $y 4.47 -22.1 34.4]]
    opamp_via via1 -$edge [expr {$y - 2.0}]
    opamp_via via1 $edge [expr {$y - 2.0}]
    foreach {net dy} {outp 0 outn 2.0 d1p 3.87 d1n 4.47} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the fixed loads MLF1/MLF2
    set y $load
    lassign [opamp_unit_row ABBA 1 d1p d1n rd rd vdd] strips gates
    opamp_mos_row MLF pfet_01v8_lvt 3.6 4 0 $y $strips $gates \
        [dict create vdd [opamp_t $y -1.2 -$edge $edge] d1p [opamp_t $y 0 -34.4 21.7] \
            d1n [opamp_t $y 1.2 -21.7 34.4] rd [opamp_t $y 2.17 -21.7 30.4]]
    opamp_via via1 -$edge [expr {$y - 1.2}]
    opamp_via via1 $edge [expr {$y - 1.2}]
    foreach {net dy} {d1p 0 d1n 1.2 rd 2.17} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the top row upside down: MPB/MPN, MLD1/MLD2, MRD and MPC1/MPC2
    set y $bias
    set rail [list rail [expr {$pmos_top + 0.225}]]
    opamp_mos_row MPBN pfet_01v8_lvt 4 4 -12.65 $y {ibias vdd nbias} {ibias ibias:gate} \
        [dict create vdd $rail ibias [opamp_t $y 1.2 -19.0 -8.2] nbias [opamp_t $y 0.6 -30.4 -8.2] \
            ibias:gate [opamp_t $y -2.97 -19.0 -8.2]] 1
    lassign [opamp_unit_row ABBA 1 d1p d1n g1 g1 vdd] strips gates
    opamp_mos_row MLD pfet_01v8 2.5 1 0 $y $strips $gates \
        [dict create vdd $rail d1p [opamp_t $y -0.45 -34.4 6.6] d1n [opamp_t $y 0.45 -6.6 34.4] \
            g1 [opamp_t $y -2.37 -31.2 6.6]] 1
    opamp_mos_row MRD pfet_01v8_lvt 2 4 10.5 $y {rd vdd} {rd} \
        [dict create vdd $rail rd [opamp_t $y -0.6 8.2 30.4]] 1
    opamp_mos_row MPC pfet_01v8_lvt 1 4 18.44 $y {cmo vdd dc2} {dc2:gate dc2} \
        [dict create vdd $rail cmo [opamp_t $y 1.05 14.0 32.0] dc2 [opamp_t $y 1.65 14.0 31.2] \
            dc2:gate [opamp_t $y -2.37 14.0 31.2]] 1
    foreach {net dy} {nbias 0.6 d1p -0.45 d1n 0.45 g1 -2.37 rd -0.6 cmo 1.05 dc2 1.65 dc2 -2.37} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }
    opamp_drop reach -19.0 [expr {$y - 2.97}]
    opamp_drop reach -19.0 [expr {$y + 1.2}]
    dict lappend reach -19.0 $top

    # Lay CCM over the NMOS block with its bottom plate on vss
    # The generator stops at 30 um a side, so CCM is four 25 um units and CC1/CC2 four
    # 18 um units each, of the same area as the schematic's squares.
    opamp_mim CCML 25 25 2 -14.23 59.55 h
    opamp_mim CCMR 25 25 2 14.23 59.55
    opamp_rect metal3 -0.8 33.55 0.8 85.55
    foreach y {46.25 72.85} {
        opamp_rect metal4 -1.5 [expr {$y - 12.0}] 1.5 [expr {$y + 12.0}]
    }
    foreach {x y} [list 0 55.125 -$edge 55.125 $edge 55.125 -$edge 34.5 $edge 34.5] {
        opamp_stack $x $y 1 3
    }

    # Place CC1/CC2 outside the trunks, bottom plates on the outputs
    set miller [expr {$top - 39.6}]
    opamp_mim CC1 18 18 4 -46.63 $miller h
    opamp_mim CC2 18 18 4 46.63 $miller
    foreach dy {-29.4 -9.8 9.8 29.4} {
        set y [expr {$miller + $dy}]
        opamp_rect metal3 -36.9 [expr {$y - 1}] -35.0 [expr {$y + 1}]
        opamp_rect metal3 35.0 [expr {$y - 1}] 36.9 [expr {$y + 1}]
        dict lappend reach [dict get $trunk outp] $y
        dict lappend reach [dict get $trunk outn] $y
    }

    # Place CS1/CS2 and RZ1/RZ2 below them
    foreach side {-1 1} name {1 2} net {outp outn} zero_net {d1p d1n} {
        set orient [expr {$side < 0 ? "h" : "0"}]
        opamp_mim CS$name 12 12 1 [expr {$side * 43.63}] 22.1 $orient
        opamp_rect metal4 [expr {$side * 37.5}] 21.1 [expr {$side * 35.0}] 23.1
        opamp_via via3 [dict get $trunk $net] 22.1
        dict lappend reach [dict get $trunk $net] 22.1
        opamp_rect metal3 [expr {$side * 39.0}] 13.3 [expr {$side * 41.0}] 15.9
        opamp_via via2 [expr {$side * 40.0}] 13.5

        set rz [opamp_res_array RZ$name res_high_po_0p69 4 3 [expr {$side * 53.5}] 22.0]
        set x [lindex $rz 1]
        set stub [expr {$side * 45.9}]
        opamp_rect metal4 [expr {$stub - 0.26}] 29.7 [expr {$stub + 0.26}] [expr {$miller - 38.6}]
        opamp_stack $stub 29.9 2 4
        opamp_track $stub $x 29.9
        opamp_res_stub $x 22.0 4 1 29.9
        opamp_res_stub $x 22.0 4 -1 12.5
        opamp_track $x [dict get $trunk $zero_net] 12.5
        opamp_drop reach [dict get $trunk $zero_net] 12.5
        foreach dummy [list [lindex $rz 0] [lindex $rz 2]] {
            opamp_rect metal1 [expr {$dummy - 0.295}] 1.0 [expr {$dummy + 0.295}] 26.0
        }
    }
    opamp_track -40.0 40.0 13.5
    opamp_drop reach [dict get $trunk mid] 13.5

    # Draw the supply straps along the bottom and top edges
    opamp_tap p -56.5 0.55 56.5 1.0
    foreach {y1 y2} [list 0 2.0 [expr {$top - 2.0}] $top] {
        opamp_rect metal1 -56.5 $y1 56.5 $y2
        opamp_rect metal2 -56.5 $y1 56.5 $y2
        opamp_rect via1 -56.2 [expr {$y1 + 0.3}] 56.2 [expr {$y2 - 0.3}]
    }
    opamp_rect metal1 -26.75 1.5 26.75 2.7
    opamp_rect metal1 -26.75 [expr {$pmos_top + 0.2}] 26.75 [expr {$top - 1.6}]

    # Run the port trunks down to the bottom edge
    foreach net {outp inp vcm outn inn cmc cmo} {
        dict lappend reach [dict get $trunk $net] 0
    }

    # Draw the trunks
    dict for {x ys} $reach {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set low [expr {$low == 0 ? 0 : $low - 0.2}]
        set high [expr {$high == $top ? $top : $high + 0.2}]
        opamp_rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    foreach net {outp inp vcm outn inn cmc cmo} {
        set x [dict get $trunk $net]
        opamp_port $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
    opamp_port ibias metal3 -19.2 [expr {$top - 1.0}] -18.8 $top
    opamp_port vdd metal2 -56.5 [expr {$top - 2.0}] 56.5 $top
    opamp_port vss metal2 -56.5 0 56.5 2.0
    select clear
}
