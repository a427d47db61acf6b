# Series-parallel resistor bank

# Round to the 5 nm grid
proc sprb_snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Paint a rectangle given in um
proc sprb_paint {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [sprb_snap $x0]um [sprb_snap $y0]um [sprb_snap $x1]um [sprb_snap $y1]um
    paint $layer
}

# Paint a wire of the given width between two points on one axis, with square ends
proc sprb_wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    foreach v {x0 y0 x1 y1} {set $v [sprb_snap [set $v]]}
    if {$x0 == $x1} {
        sprb_paint $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } else {
        sprb_paint $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    }
}

# Contacts, each with its metal pads; dir is the axis of the longer pad
proc sprb_mcon {x y {dir v}} {
    set x [sprb_snap $x]
    set y [sprb_snap $y]
    if {$dir eq "v"} {set ex 0.115; set ey 0.145} else {set ex 0.145; set ey 0.115}
    sprb_paint m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    sprb_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc sprb_via1 {x y {dir v}} {
    set x [sprb_snap $x]
    set y [sprb_snap $y]
    if {$dir eq "v"} {set ex 0.13; set ey 0.16} else {set ex 0.16; set ey 0.13}
    sprb_paint m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    sprb_paint m2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    sprb_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sprb_via2 {x y {dir v}} {
    set x [sprb_snap $x]
    set y [sprb_snap $y]
    if {$dir eq "v"} {set ex 0.14; set ey 0.185} else {set ex 0.185; set ey 0.14}
    sprb_paint m2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    sprb_paint m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    sprb_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Label a port over a rectangle of metal
proc sprb_port {name layer x0 y0 x1 y1} {
    sprb_paint $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Bounding box in um of one layer of the loaded cell, or {} if absent
proc sprb_probe {layer {half all}} {
    select top cell
    set bb [box values]
    if {$half eq "top"} {
        box values [lindex $bb 0] 1 [lindex $bb 2] [lindex $bb 3]
    } elseif {$half eq "bottom"} {
        box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] -1
    }
    select area $layer
    set sel [select bbox]
    select clear
    if {$sel eq {0 0 1 1}} {return {}}
    set um {}
    foreach v $sel {lappend um [expr {$v / 200.0}]}
    return $um
}

# Generate an NMOS with its guard ring once, and measure it about its centre
proc sprb_device {dev w l nf} {
    global sprb_devices
    set key [list $dev $w $l $nf]
    if {[info exists sprb_devices($key)]} {return $sprb_devices($key)}

    set here [cellname list self]
    set p [sky130::${dev}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1

    # Contact the gates at the bottom only where their pads pass the metal1 area
    # rule alone. The trim lines are static, and the bare top edge lets the channel
    # above overlap the device.
    if {$l >= 0.26} {dict set p topc 0}
    box values 0 0 0 0
    magic::gencell sky130::$dev sprb_probe_inst {*}$p
    set cell [instance list celldef sprb_probe_inst]
    select cell sprb_probe_inst
    delete
    select clear

    # Thin and thick oxide devices paint different types
    load $cell
    set contacts [sprb_probe ndiffc]
    set ring [sprb_probe psubdiffcont]
    set ring_diff [sprb_probe psubdiff]
    if {![llength $contacts]} {
        set contacts [sprb_probe mvndiffc]
        set ring [sprb_probe mvpsubdiffcont]
        set ring_diff [sprb_probe mvpsubdiff]
    }
    set top [sprb_probe polycont top]
    set bottom [sprb_probe polycont bottom]
    set metal [sprb_probe m1]
    load $here

    # Stripes are the source/drain contact columns, nf + 1 of them
    set first [expr {[lindex $contacts 0] + 0.085}]
    set last [expr {[lindex $contacts 2] - 0.085}]
    set info [dict create cell $cell w $w l $l nf $nf \
        first $first pitch [expr {($last - $first) / $nf}] \
        pad_top [expr {[llength $top] ? ([lindex $top 1] + [lindex $top 3]) / 2.0 : {}}] \
        pad_bottom [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}] \
        ring_x [expr {[lindex $ring 2] - 0.085}] \
        ring_y [expr {[lindex $ring 3] - 0.085}] \
        edge_x [lindex $ring_diff 2] \
        edge_y [lindex $ring_diff 3] \
        metal_top [lindex $metal 3] \
        alternate [expr {$nf > 1 && $l < 0.26}]]
    set sprb_devices($key) $info
    return $info
}

# Place a measured device with its centre at (x, y)
proc sprb_place {info name x y} {
    set inst [getcell [dict get $info cell] child 0 0 parent [sprb_snap $x]um [sprb_snap $y]um]
    select cell $inst
    identify $name
    select clear
}

# X of source/drain stripe k of a device centred at cx
proc sprb_stripe {info cx k} {
    return [expr {$cx + [dict get $info first] + $k * [dict get $info pitch]}]
}

# X of gate g of a device centred at cx
proc sprb_gate {info cx g} {
    return [expr {$cx + [dict get $info first] + ($g + 0.5) * [dict get $info pitch]}]
}

# Bar the gate pads on metal1 and return the y of the bottom bar. Where the gates have
# pads at both ends, both rows get a bar, as a lone pad of a short gate is under the
# minimum metal1 area, and alternating pads are joined on the given side.
proc sprb_gate_bars {info cx cy x_from x_to join_side} {
    set nf [dict get $info nf]
    set yb [expr {$cy + [dict get $info pad_bottom]}]
    set g0 [sprb_gate $info $cx 0]
    set g1 [sprb_gate $info $cx [expr {$nf - 1}]]
    # A gate of L 0.5 or less gets a narrower bar, to keep 0.14 um from its stripes
    set reach [expr {[dict get $info l] > 0.5 ? 0.21 : 0.14}]
    set bottom [list [expr {min($g0 - $reach, $x_from)}] [expr {max($g1 + $reach, $x_to)}]]
    if {[dict get $info pad_top] ne {}} {
        set yt [expr {$cy + [dict get $info pad_top]}]
        set top [list [expr {$g0 - 0.21}] [expr {$g1 + 0.21}]]
        if {[dict get $info alternate]} {
            if {$nf == 2} {set top [list [expr {$g1 - 0.21}] [expr {$g1 + 0.21}]]}
            if {$join_side eq "left"} {
                set xj [expr {[sprb_stripe $info $cx 0] - 0.38}]
                lset bottom 0 [expr {min([lindex $bottom 0], $xj - 0.085)}]
                lset top 0 [expr {min([lindex $top 0], $xj - 0.085)}]
            } else {
                set xj [expr {[sprb_stripe $info $cx $nf] + 0.38}]
                lset bottom 1 [expr {max([lindex $bottom 1], $xj + 0.085)}]
                lset top 1 [expr {max([lindex $top 1], $xj + 0.085)}]
            }
            sprb_paint m1 [expr {$xj - 0.085}] [expr {$yb - 0.115}] [expr {$xj + 0.085}] [expr {$yt + 0.115}]
        }
        sprb_paint m1 [lindex $top 0] [expr {$yt - 0.13}] [lindex $top 1] [expr {$yt + 0.13}]
    }
    sprb_paint m1 [lindex $bottom 0] [expr {$yb - 0.13}] [lindex $bottom 1] [expr {$yb + 0.13}]
    return $yb
}

# Strap every other stripe (parity 0 or 1) onto a metal2 bar at y reaching x_end.
# With from set, each stripe's metal1 is first carried from y = from to the via.
proc sprb_strap {info cx y parity x_end {from {}}} {
    set nf [dict get $info nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [sprb_stripe $info $cx $k]
        if {$from ne {}} {
            sprb_paint m1 [expr {$x - 0.13}] [expr {min($from, $y)}] [expr {$x + 0.13}] [expr {max($from, $y)}]
        }
        sprb_via1 $x $y v
        lappend xs $x
    }
    set x0 [expr {min([lindex $xs 0], $x_end)}]
    set x1 [expr {max([lindex $xs end], $x_end)}]
    sprb_paint m2 [expr {$x0 - 0.14}] [expr {$y - 0.185}] [expr {$x1 + 0.14}] [expr {$y + 0.185}]
}

# Tie a guard ring to metal1 with contacts along one side between a and b
proc sprb_ring_side {side fixed a b} {
    set n [expr {max(1, int(($b - $a) / 0.6))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$a + ($b - $a) * $i / double($n)}]
        if {$side eq "h"} {sprb_mcon $t $fixed h} else {sprb_mcon $fixed $t v}
    }
}

# Metal3 lines of a placed switch as {x y0 y1}: trim line, drain link, source link
proc sprb_lines {s trim_y} {
    set info [dict get $s info]
    set cx [dict get $s cx]
    set cy [dict get $s cy]
    set d [dict get $s strap]
    set gate [expr {$cy + [dict get $info pad_bottom] - 0.45 + 0.165}]
    return [list \
        [list [expr {$cx + [dict get $s off_trim]}] [expr {$trim_y - 0.165}] $gate] \
        [list [expr {$cx + [dict get $s off_drain]}] [expr {$cy - $d - 0.165}] 1e9] \
        [list [expr {$cx + [dict get $s off_source]}] [expr {$cy + $d - 0.165}] 1e9]]
}

# True if no line of one set comes within pitch of a line of the other that it
# overlaps in height, counting the metal3 spacing
proc sprb_clear {mine others pitch} {
    foreach a $mine {
        lassign $a xa a0 a1
        foreach b $others {
            lassign $b xb b0 b1
            if {abs($xa - $xb) < $pitch && $a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {return 0}
        }
    }
    return 1
}

proc draw_sprb {} {
    # Switches: device, then finger width, length and fingers of each. The coarse
    # switches keep 12 fingers, the fewest that hold their drain and source areas to
    # the schematic's; the third, twice as wide, has fingers twice as wide. Fine fingers stay at 2 um or less so that the fine row is
    # lower than the coarse one.
    set switch_device sky130_fd_pr__nfet_03v3_nvt
    set coarse_switches {
        {4 0.5 12}
        {4 0.5 12}
        {6 0.5 16}
    }
    set fine_switches {
        {0.75 0.5 1}
        {1.5 0.5 1}
        {1.5 0.5 2}
        {2 0.5 3}
        {2 0.5 6}
    }

    # Unit resistor array: 34 active columns of 10 units, a dummy column at each end
    # and, with dummy_rows set, a dummy row at the top and bottom
    set unit_l 3.13
    set rows 10
    set cols 36
    set dummy_rows 1

    # Start from an empty cell, as a copy on disk may be loaded
    load sprb
    select top cell
    select area
    delete
    set saved_units [units]
    units internal

    # Measure the switches: drain on the odd stripes, source on the even ones
    set slices {}
    foreach i {0 1 2} drain {b n1 n2} source {n1 n2 x} size $coarse_switches {
        set info [sprb_device $switch_device {*}$size]
        lappend slices [dict create name c$i info $info row 0 trim trim_coarse\[$i\] \
            drain $drain source $source]
    }
    foreach i {0 1 2 3 4} size $fine_switches {
        set info [sprb_device $switch_device {*}$size]
        lappend slices [dict create name f$i info $info row 1 trim trim_fine\[$i\] \
            drain x source p$i]
    }

    # Bus along the bottom edge: vss, the eight trim lines, vdd. No device uses vdd any
    # more, so it only passes through to the banks beside.
    set trim_names {trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] \
        trim_fine[2] trim_fine[1] trim_fine[0]}
    set vss_bus {0.0 1.0}
    set vdd_bus {6.1 7.1}
    set y 1.45
    foreach name $trim_names {
        set trim_y($name) $y
        set y [expr {$y + 0.6}]
    }

    # Metal3 lines of every switch: the trim line from the bus up to its gate bar, and
    # the links of drain and source from their straps up to the channel. The links sit
    # over the first and the last stripe, so that neighbours in a row meet near their
    # shared node. The rings keep 0.6 um from the cell's sides so that the thick-oxide
    # layer of two banks side by side stays 0.7 um apart, and the lines keep clear of
    # the vss straps there.
    set line_pitch 0.7
    set ring_gap 0.45
    set margin 0.6
    set line_margin 1.5
    set index 0
    foreach s $slices {
        set info [dict get $s info]
        dict set s strap [expr {min(1.5, max(0.3, [dict get $info w] / 4.0))}]
        # Lift both straps of a switch under 1 um wide, whose lower strap would
        # otherwise crowd its gate bar below
        dict set s lift [expr {[dict get $info w] < 1.0 ? 0.3 : 0.0}]
        dict set s off_drain [dict get $info first]
        dict set s off_source [expr {[dict get $info first] + [dict get $info nf] * [dict get $info pitch]}]
        dict set s off_trim -0.6
        lset slices $index $s
        incr index
    }

    # Generate the resistor array and measure it
    set m [expr {$rows + 2 * $dummy_rows}]
    set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set p l $unit_l
    dict set p nx $cols
    dict set p m $m
    dict set p roverlap 1
    dict set p guard 1
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 sprb_array_probe {*}$p
    set array_cell [instance list celldef sprb_array_probe]
    select cell sprb_array_probe
    delete
    select clear
    load $array_cell
    set heads [sprb_probe xpolycontact]
    set ring [sprb_probe psubdiffcont]
    select top cell
    set array_bb [box values]
    load sprb
    foreach v $array_bb {lappend array_um [expr {$v / 200.0}]}
    set array_w [expr {[lindex $array_um 2] - [lindex $array_um 0]}]

    # Rows from the bus up, the rings of a row on one baseline. The first keeps its
    # vss rail and gate vias clear of vdd.
    set vdd_top [lindex $vdd_bus 1]
    set base 0
    foreach s $slices {
        if {[dict get $s row] != 0} continue
        set info [dict get $s info]
        set rail [expr {[dict get $info edge_y] - [dict get $info ring_y]}]
        set base [expr {max($base, $vdd_top + 0.3 - $rail, \
            $vdd_top + 0.775 - [dict get $info pad_bottom] - [dict get $info edge_y])}]
    }
    set row_base [list [sprb_snap $base]]
    set row_top {0 0}
    foreach row {0 1} {
        foreach s $slices {
            if {[dict get $s row] != $row} continue
            set info [dict get $s info]
            lset row_top $row [expr {max([lindex $row_top $row], \
                [lindex $row_base $row] + 2 * [dict get $info edge_y])}]
        }
        if {$row == 0} {lappend row_base [sprb_snap [expr {[lindex $row_top 0] + $ring_gap}]]}
    }
    set index 0
    foreach s $slices {
        set info [dict get $s info]
        dict set s cy [sprb_snap [expr {[lindex $row_base [dict get $s row]] + [dict get $info edge_y]}]]
        lset slices $index $s
        incr index
    }

    # Cell width
    set need {0 0}
    foreach s $slices {
        set row [dict get $s row]
        lset need $row [expr {[lindex $need $row] + 2 * [dict get [dict get $s info] edge_x] + $ring_gap}]
    }
    set width [expr {ceil(max([lindex $need 0] + 2 * $margin, [lindex $need 1] + 2 * $margin, \
        $array_w + 0.6) * 100.0) / 100.0}]

    # Coarse row from the left edge, fine row from the right with the last branch
    # outermost. Each switch moves inwards until its lines clear those placed.
    set placed {}
    foreach row {0 1} {
        if {$row == 0} {
            set order {}
            for {set index 0} {$index < [llength $slices]} {incr index} {lappend order $index}
            set step 0.05
        } else {
            set order {}
            for {set index [expr {[llength $slices] - 1}]} {$index >= 0} {incr index -1} {lappend order $index}
            set step -0.05
        }
        set prev {}
        foreach index $order {
            set s [lindex $slices $index]
            if {[dict get $s row] != $row} continue
            set info [dict get $s info]
            set edge [dict get $info edge_x]
            set offs [list [dict get $s off_drain] [dict get $s off_trim] [dict get $s off_source]]
            if {$row == 0} {
                set cx [expr {max($margin + $edge, $line_margin - [tcl::mathfunc::min {*}$offs])}]
                if {[llength $prev]} {set cx [expr {max($cx, $prev + $edge)}]}
            } else {
                set cx [expr {min($width - $margin - $edge, $width - $line_margin - [tcl::mathfunc::max {*}$offs])}]
                if {[llength $prev]} {set cx [expr {min($cx, $prev - $edge)}]}
            }
            set cx [sprb_snap $cx]
            while {1} {
                dict set s cx $cx
                set mine [sprb_lines $s $trim_y([dict get $s trim])]
                if {$cx - $edge < $margin || $cx + $edge > $width - $margin \
                        || $cx + [tcl::mathfunc::min {*}$offs] < $line_margin \
                        || $cx + [tcl::mathfunc::max {*}$offs] > $width - $line_margin} {
                    error "sprb: the switches of row $row do not fit in $width um"
                }
                if {[sprb_clear $mine $placed $line_pitch]} break
                set cx [sprb_snap [expr {$cx + $step}]]
            }
            lset slices $index $s
            lappend placed {*}$mine
            if {$row == 0} {
                set prev [expr {$cx + $edge + $ring_gap}]
            } else {
                set prev [expr {$cx - $edge - $ring_gap}]
            }
        }
    }

    # Head geometry of the 0.69 um resistor: end heads 2.16 um long, shared heads 3.97 um
    set col_x0 [expr {[lindex $heads 0] + 0.345}]
    set col_pitch [expr {([lindex $heads 2] - 0.345 - $col_x0) / ($cols - 1)}]
    set body [expr {$unit_l - 0.16}]
    set head_pitch [expr {$body + 3.97}]

    # Head centres and half heights about the array's origin; the active units lie
    # between heads o and o + rows
    set o $dummy_rows
    set head_rel {}
    set head_h {}
    lappend head_rel [expr {[lindex $heads 1] + 1.08}]
    lappend head_h 0.95
    for {set j 1} {$j < $m} {incr j} {
        lappend head_rel [expr {[lindex $heads 1] + 2.16 + $body + 3.97 / 2.0 + ($j - 1) * $head_pitch}]
        lappend head_h 1.85
    }
    lappend head_rel [expr {[lindex $heads 3] - 1.08}]
    lappend head_h 0.95

    set array_cx [sprb_snap [expr {$width / 2.0 - ([lindex $array_um 0] + [lindex $array_um 2]) / 2.0}]]
    set colx {}
    for {set i 0} {$i < $cols} {incr i} {
        lappend colx [expr {$array_cx + $col_x0 + $i * $col_pitch}]
    }

    # Columns of the array, left to right: dummy, segments 0 to 2 and the fixed part of
    # the parallel bank (1, 2), branches 0 to 3 (3 to 18, 19 to 26, 27 to 30, 31, 32),
    # branch 4 and the fixed part to a (33, 34), dummy. Every run starts at the bottom,
    # so its switch node is on the bottom heads next to the channel.
    set drops [list b 1 y 2 p0 18 y 19 p1 26 y 27 p2 30 y 31 p3 32 p4 33 a 34]
    set runs {{1 1 2} {18 -1 16} {26 -1 8} {30 -1 4} {32 -1 2} {33 1 2}}

    # Taps inside the first columns: net, column, head, offset from the head centre
    set taps {n1 1 4 -1.0 n2 1 8 -1.0 x 2 8 1.0}

    # Pins of the channel: the links of the switches, the array's bottom heads, the
    # top of the last branch and the two edge ports
    set pins {}
    foreach s $slices {
        set cx [dict get $s cx]
        lappend pins [list [dict get $s source] [expr {$cx + [dict get $s off_source]}] below]
        lappend pins [list [dict get $s drain] [expr {$cx + [dict get $s off_drain]}] below]
    }
    foreach {net col} $drops {
        lappend pins [list $net [lindex $colx $col] above]
    }

    # Each tap comes down on the nearest link of its net
    foreach {net col j dy} $taps {
        set best {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net && [lindex $pin 2] eq "below"} {
                set x [lindex $pin 1]
                if {![llength $best] || abs($x - [lindex $colx $col]) < abs($best - [lindex $colx $col])} {
                    set best $x
                }
            }
        }
        set tap_x($net) $best
    }

    # The y node at the top of the last branch comes down on metal3 at a free x
    set want [expr {([lindex $colx 33] + [lindex $colx 34]) / 2.0}]
    set y_top_x $want
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * 0.05 * (($step + 1) / 2)}]
        if {[sprb_clear [list [list $x 0 1e9]] $placed $line_pitch]} {set y_top_x $x; break}
    }
    lappend pins [list y $y_top_x above]
    lappend pins [list b 0 edge]
    lappend pins [list a $width edge]

    # Assign tracks from the left, keeping a and b on different tracks so that two banks
    # side by side do not join them
    set spans {}
    foreach net {b n1 n2 x y p0 p1 p2 p3 p4 a} {
        set lo 1e9
        set hi -1e9
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {
                set lo [expr {min($lo, [lindex $pin 1])}]
                set hi [expr {max($hi, [lindex $pin 1])}]
            }
        }
        lappend spans [list $net $lo $hi]
    }
    set spans [lsort -real -index 1 $spans]
    set track_end {}
    foreach span $spans {
        lassign $span net lo hi
        set t 0
        while {$t < [llength $track_end] && ([lindex $track_end $t] + 0.9 > $lo \
                || ($net eq "a" && [info exists track(b)] && $track(b) == $t))} {
            incr t
        }
        if {$t == [llength $track_end]} {lappend track_end $hi} else {lset track_end $t $hi}
        set track($net) $t
        set track_lo($net) $lo
        set track_hi($net) $hi
    }
    set tracks [llength $track_end]

    # Channel: metal2 tracks from just above the fine row's straps and metal1 up over
    # the array's guard ring to its bottom heads. The array's ring stays 0.45 um from
    # the thick-oxide ring of the fine row.
    set channel_y0 0
    foreach s $slices {
        if {[dict get $s row] != 1} continue
        set info [dict get $s info]
        set channel_y0 [expr {max($channel_y0, [dict get $s cy] + [dict get $s lift] + [dict get $s strap] + 0.65, \
            [dict get $s cy] + [dict get $info metal_top] + 0.29)}]
    }
    set channel_y0 [sprb_snap $channel_y0]
    set last_track [expr {$channel_y0 + 0.6 * ($tracks - 1)}]
    set array_y [expr {max([lindex $row_top 1] + 0.45 - [lindex $ring 1], \
        $last_track + 0.3 - [lindex $head_rel $o])}]
    set array_y [sprb_snap $array_y]
    foreach net [array names track] {
        set track_y($net) [sprb_snap [expr {$channel_y0 + 0.6 * $track($net)}]]
    }

    set head_y {}
    foreach v $head_rel {lappend head_y [expr {$array_y + $v}]}
    set ring_top [expr {$array_y + [lindex $ring 3] - 0.085}]
    set ring_left [expr {$array_cx + [lindex $ring 0] + 0.085}]
    set ring_right [expr {$array_cx + [lindex $ring 2] - 0.085}]
    set height [expr {ceil(($array_y + [lindex $array_um 3] + 0.3) * 100.0) / 100.0}]

    # Place the array
    set inst [getcell $array_cell child 0 0 parent [sprb_snap $array_cx]um [sprb_snap $array_y]um]
    select cell $inst
    identify rarray
    select clear

    # Join the columns of each run at alternate ends: first column, direction, columns
    foreach run $runs {
        lassign $run start dir n
        for {set q 0} {$q < $n - 1} {incr q} {
            set c0 [expr {$start + $q * $dir}]
            set c1 [expr {$c0 + $dir}]
            set j [expr {($q % 2) ? $o : $o + $rows}]
            set x0 [expr {min([lindex $colx $c0], [lindex $colx $c1]) - 0.295}]
            set x1 [expr {max([lindex $colx $c0], [lindex $colx $c1]) + 0.295}]
            set yc [lindex $head_y $j]
            set hh [expr {[lindex $head_h $j] - 0.1}]
            sprb_paint m1 $x0 [expr {$yc - $hh}] $x1 [expr {$yc + $hh}]
        }
    }

    # Short the dummy rows onto the heads of the active units
    if {$dummy_rows} {
        for {set col 1} {$col < $cols - 1} {incr col} {
            set x [lindex $colx $col]
            sprb_paint m1 [expr {$x - 0.295}] [lindex $head_y 0] [expr {$x + 0.295}] [lindex $head_y 1]
            sprb_paint m1 [expr {$x - 0.295}] [lindex $head_y [expr {$m - 1}]] \
                [expr {$x + 0.295}] [lindex $head_y $m]
        }
    }

    # Fill units shorted to their node: y below the parallel part, a below the fixed part
    foreach col {2 34} {
        set x [lindex $colx $col]
        sprb_paint m1 [expr {$x - 0.295}] [lindex $head_y $o] [expr {$x + 0.295}] \
            [lindex $head_y [expr {$o + 1}]]
    }

    # Join y at the ends of the parallel part and of the largest branch
    set yc [lindex $head_y $o]
    set hh [expr {[lindex $head_h $o] - 0.1}]
    sprb_paint m1 [expr {[lindex $colx 2] - 0.295}] [expr {$yc - $hh}] \
        [expr {[lindex $colx 3] + 0.295}] [expr {$yc + $hh}]

    # Dummy columns: every head shorted and tied to the guard ring
    foreach {col ring_x} [list 0 $ring_left [expr {$cols - 1}] $ring_right] {
        set x [lindex $colx $col]
        sprb_paint m1 [expr {$x - 0.295}] [expr {[lindex $head_y 0] - 0.85}] \
            [expr {$x + 0.295}] [expr {[lindex $head_y $m] + 0.85}]
        foreach j [list 0 [expr {$m / 2}] $m] {
            set yc [lindex $head_y $j]
            sprb_paint m1 [expr {min($x, $ring_x)}] [expr {$yc - 0.15}] [expr {max($x, $ring_x)}] [expr {$yc + 0.15}]
            sprb_mcon $ring_x $yc v
        }
    }

    # Taps n1, n2 and x, along metal2 to the nearest link of their net
    foreach {net col j dy} $taps {
        set x [lindex $colx $col]
        set y [expr {[lindex $head_y [expr {$o + $j}]] + $dy}]
        set target $tap_x($net)
        sprb_via1 $x $y h
        sprb_wire m2 0.3 $x $y $target $y
        sprb_via2 $target $y h
        sprb_wire m3 0.3 $target $y $target $track_y($net)
    }

    # The y node at the top of the last branch
    set xj [expr {([lindex $colx 33] + [lindex $colx 34]) / 2.0}]
    set yj [lindex $head_y [expr {$o + $rows}]]
    sprb_via1 $xj $yj h
    sprb_wire m2 0.3 $xj $yj $y_top_x $yj
    sprb_via2 $y_top_x $yj h
    sprb_wire m3 0.3 $y_top_x $yj $y_top_x $track_y(y)
    sprb_via2 $y_top_x $track_y(y) h

    # Drops from the bottom heads to the channel tracks
    foreach {net col} $drops {
        set x [lindex $colx $col]
        sprb_wire m1 0.3 $x [lindex $head_y $o] $x $track_y($net)
        sprb_via1 $x $track_y($net) h
    }

    # Channel tracks
    foreach net [array names track] {
        sprb_paint m2 [expr {max(0, $track_lo($net) - 0.3)}] [expr {$track_y($net) - 0.15}] \
            [expr {min($width, $track_hi($net) + 0.3)}] [expr {$track_y($net) + 0.15}]
    }

    # Switches
    set rails {}
    foreach s $slices {
        set info [dict get $s info]
        set cx [dict get $s cx]
        set cy [dict get $s cy]
        set xs [expr {$cx + [dict get $s off_source]}]
        set xd [expr {$cx + [dict get $s off_drain]}]
        set xt [expr {$cx + [dict get $s off_trim]}]
        set source [dict get $s source]
        set drain [dict get $s drain]
        sprb_place $info [dict get $s name] $cx $cy

        # Straps: source above the centre, drain below
        set d [dict get $s strap]
        set lift [dict get $s lift]
        set riser [expr {$lift > 0 ? $cy : {}}]
        sprb_strap $info $cx [expr {$cy + $lift + $d}] 0 $xs $riser
        sprb_strap $info $cx [expr {$cy + $lift - $d}] 1 $xd $riser
        sprb_via2 $xs [expr {$cy + $lift + $d}] v
        sprb_via2 $xd [expr {$cy + $lift - $d}] v
        sprb_wire m3 0.3 $xs [expr {$cy + $d}] $xs $track_y($source)
        sprb_via2 $xs $track_y($source) v
        sprb_wire m3 0.3 $xd [expr {$cy - $d}] $xd $track_y($drain)
        sprb_via2 $xd $track_y($drain) v

        # Gate bars, fed by the trim line from the bus
        set yb [sprb_gate_bars $info $cx $cy $xt $xt left]
        sprb_via1 $xt $yb h
        sprb_wire m2 0.28 $xt $yb $xt [expr {$yb - 0.45}]
        sprb_via2 $xt [expr {$yb - 0.45}] v
        set trim [dict get $s trim]
        sprb_via2 $xt $trim_y($trim) v
        sprb_wire m3 0.3 $xt $trim_y($trim) $xt [expr {$yb - 0.45}]

        # Guard ring onto the row's vss rail
        set rail [expr {$cy - [dict get $info ring_y]}]
        sprb_ring_side h $rail [expr {$cx - [dict get $info ring_x] + 0.2}] \
            [expr {$cx + [dict get $info ring_x] - 0.2}]
        lappend rails [sprb_snap $rail]
    }

    # vss rails under the rows, across the cell
    set rails [lsort -unique -real $rails]
    foreach rail $rails {
        sprb_paint m1 0 [expr {$rail - 0.15}] $width [expr {$rail + 0.15}]
    }

    # Top vss strap on the array guard ring
    sprb_ring_side h $ring_top [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}]
    sprb_paint m1 0 [expr {$ring_top - 0.15}] $width [expr {$ring_top + 0.15}]
    sprb_paint m2 0 [expr {$height - 1.0}] $width $height
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 2.0}]} {
        sprb_via1 $x $ring_top h
    }

    # vss straps on both edges, joined to the bus, every rail and the top strap
    foreach x0 [list 0 [expr {$width - 1.0}]] {
        set xc [expr {$x0 + 0.5}]
        sprb_paint m3 $x0 0 [expr {$x0 + 1.0}] $height
        sprb_via2 $xc 0.5 v
        sprb_via2 $xc [expr {$height - 0.5}] v
        foreach rail $rails {
            sprb_via1 $xc $rail h
            sprb_via2 $xc $rail h
        }
    }

    # Ports, in the schematic's order
    sprb_port a m2 [expr {$width - 0.6}] [expr {$track_y(a) - 0.15}] $width [expr {$track_y(a) + 0.15}]
    sprb_port b m2 0 [expr {$track_y(b) - 0.15}] 0.6 [expr {$track_y(b) + 0.15}]
    foreach name $trim_names {
        sprb_port $name m2 0 [expr {$trim_y($name) - 0.15}] $width [expr {$trim_y($name) + 0.15}]
    }
    sprb_port vdd m2 0 [lindex $vdd_bus 0] $width [lindex $vdd_bus 1]
    sprb_port vss m2 0 [lindex $vss_bus 0] $width [lindex $vss_bus 1]

    select clear
    units {*}$saved_units
    return [list $width $height]
}
