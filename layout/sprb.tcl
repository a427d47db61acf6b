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

# Generate a transistor with its guard ring once, and measure it about its centre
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
    box values 0 0 0 0
    magic::gencell sky130::$dev sprb_probe_inst {*}$p
    set cell [instance list celldef sprb_probe_inst]
    select cell sprb_probe_inst
    delete
    select clear

    load $cell
    set pmos [string match *pfet* $dev]
    if {$pmos} {
        set contacts [sprb_probe pdiffc]
        set ring [sprb_probe nsubdiffcont]
        set well [sprb_probe nwell]
    } else {
        set contacts [sprb_probe ndiffc]
        set ring [sprb_probe psubdiffcont]
        set well {}
    }
    set top [sprb_probe polycont top]
    set bottom [sprb_probe polycont bottom]
    load $here

    # Stripes are the source/drain contact columns, nf + 1 of them
    set first [expr {[lindex $contacts 0] + 0.085}]
    set last [expr {[lindex $contacts 2] - 0.085}]
    set info [dict create cell $cell pmos $pmos w $w l $l nf $nf \
        first $first pitch [expr {($last - $first) / $nf}] \
        stripe_y [expr {[lindex $contacts 3] + 0.06}] \
        pad_top [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}] \
        pad_bottom [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}] \
        ring_x [expr {[lindex $ring 2] - 0.085}] \
        ring_y [expr {[lindex $ring 3] - 0.085}] \
        alternate [expr {$nf > 1 && $l < 0.26}]]
    if {$pmos} {
        dict set info well_x [lindex $well 2]
        dict set info well_y [lindex $well 3]
    } else {
        dict set info well_x 0
        dict set info well_y 0
    }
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

# Bar the gate pads on metal1 and return the y of the bottom bar. Both rows of pads
# get a bar, as a lone pad is under the minimum metal1 area; alternating pads are
# joined on the given side.
proc sprb_gate_bars {info cx cy x_from x_to join_side} {
    set nf [dict get $info nf]
    set yb [expr {$cy + [dict get $info pad_bottom]}]
    set yt [expr {$cy + [dict get $info pad_top]}]
    set g0 [sprb_gate $info $cx 0]
    set g1 [sprb_gate $info $cx [expr {$nf - 1}]]
    set bottom [list [expr {min($g0 - 0.21, $x_from)}] [expr {max($g1 + 0.21, $x_to)}]]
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
    sprb_paint m1 [lindex $bottom 0] [expr {$yb - 0.13}] [lindex $bottom 1] [expr {$yb + 0.13}]
    sprb_paint m1 [lindex $top 0] [expr {$yt - 0.13}] [lindex $top 1] [expr {$yt + 0.13}]
    return $yb
}

# Strap every other stripe (parity 0 or 1) onto a metal2 bar at y reaching x_end
proc sprb_strap {info cx y parity x_end} {
    set nf [dict get $info nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [sprb_stripe $info $cx $k]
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

proc draw_sprb {} {
    # Coarse switches: device, finger width, length and fingers of each half.
    # An empty PMOS entry leaves the PMOS and its inverter out.
    set coarse_n {sky130_fd_pr__nfet_01v8_lvt 20 0.15 12}
    set coarse_p {sky130_fd_pr__pfet_01v8_lvt 8 0.35 3}

    # Fine switches, 0 to 4, in the same form
    set fine_n {
        {sky130_fd_pr__nfet_01v8_lvt 1.5 0.15 1}
        {sky130_fd_pr__nfet_01v8_lvt 3 0.15 1}
        {sky130_fd_pr__nfet_01v8_lvt 6 0.15 1}
        {sky130_fd_pr__nfet_01v8_lvt 12 0.15 1}
        {sky130_fd_pr__nfet_01v8_lvt 12 0.15 2}
    }
    set fine_p {
        {sky130_fd_pr__pfet_01v8_lvt 2 0.35 1}
        {sky130_fd_pr__pfet_01v8_lvt 4 0.35 1}
        {sky130_fd_pr__pfet_01v8_lvt 8 0.35 1}
        {sky130_fd_pr__pfet_01v8_lvt 16 0.35 1}
        {sky130_fd_pr__pfet_01v8_lvt 16 0.35 2}
    }
    set inverter_n {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
    set inverter_p {sky130_fd_pr__pfet_01v8 0.84 0.15 1}

    # Unit resistor array: 34 active columns of 10 units and a dummy column at each end
    set unit_l 3.13
    set rows 10
    set cols 36

    # Start from an empty cell, as a copy on disk may be loaded
    load sprb
    select top cell
    select area
    delete
    set saved_units [units]
    units internal

    # Measure the devices
    set inv_n [sprb_device {*}$inverter_n]
    set inv_p [sprb_device {*}$inverter_p]
    set slices {}
    for {set i 0} {$i < 3} {incr i} {
        set p {}
        if {[llength $coarse_p]} {set p [sprb_device {*}$coarse_p]}
        lappend slices [dict create name c$i n [sprb_device {*}$coarse_n] p $p \
            trim trim_coarse\[$i\] nets [lindex {{b n1} {n1 n2} {n2 x}} $i]]
    }
    for {set i 0} {$i < 5} {incr i} {
        lappend slices [dict create name f$i n [sprb_device {*}[lindex $fine_n $i]] \
            p [sprb_device {*}[lindex $fine_p $i]] trim trim_fine\[$i\] nets [list x p$i]]
    }

    # Bus along the bottom edge: vss, the eight trim lines, vdd
    set trim_names {trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] \
        trim_fine[2] trim_fine[1] trim_fine[0]}
    set vss_bus {0.0 1.0}
    set vdd_bus {6.1 7.1}
    set y 1.45
    foreach name $trim_names {
        set trim_y($name) $y
        set y [expr {$y + 0.6}]
    }

    # Rows of the strip: inverter PMOS on vdd, inverter NMOS, vss rail, switch NMOS, switch PMOS
    set inv_p_ry [dict get $inv_p ring_y]
    set inv_n_ry [dict get $inv_n ring_y]
    set vdd_rail 6.6
    set inv_p_y [expr {$vdd_rail + $inv_p_ry}]
    set inv_n_y [expr {$inv_p_y + $inv_p_ry + 0.8 + $inv_n_ry}]
    set inv_mid [expr {$inv_p_y + $inv_p_ry + 0.4}]
    set vss_rail0 [expr {$inv_n_y + $inv_n_ry}]
    set vss_rail1 [expr {$vss_rail0 + 0.6}]
    set p_top 0
    foreach s $slices {
        set n [dict get $s n]
        set top [expr {$vss_rail1 + 2 * [dict get $n ring_y]}]
        if {[dict size [dict get $s p]]} {
            set top [expr {$top + 0.8 + 2 * [dict get [dict get $s p] ring_y]}]
        }
        set p_top [expr {max($p_top, $top)}]
    }

    # Columns of the strip, side by side. The links of A and B run on metal3 at fixed
    # offsets from the centre, clear of the trim and inverter output lines; rings keep
    # 0.3 um apart, and wells of different nets 1.27 um.
    set link_a 1.22
    set link_b 0.84
    set prev {}
    set index 0
    foreach s $slices {
        set n [dict get $s n]
        set p [dict get $s p]
        set ext [expr {max([dict get $n ring_x], [dict get $inv_n ring_x], [dict get $inv_p ring_x]) + 0.085}]
        set well 0
        if {[dict size $p]} {
            set ext [expr {max($ext, [dict get $p ring_x] + 0.085)}]
            set well [dict get $p well_x]
        }
        if {[llength $prev]} {
            lassign $prev px pext pwell pnet
            set cx [expr {max($px + $pext + $ext + 0.3, $px + $link_b + 0.7 + $link_a)}]
            if {$well > 0 && $pwell > 0 && [lindex [dict get $s nets] 0] ne $pnet} {
                set cx [expr {max($cx, $px + $pwell + $well + 1.3)}]
            }
        } else {
            set cx [expr {max(1.5 + $link_a, 0.5 + $ext)}]
        }
        set cx [sprb_snap $cx]
        dict set s cx $cx
        dict set s xa [expr {$cx - $link_a}]
        dict set s xb [expr {$cx + $link_b}]
        lset slices $index $s
        set prev [list $cx $ext $well [lindex [dict get $s nets] 0]]
        incr index
    }
    set strip_width [expr {[lindex $prev 0] + max($link_b + 1.5, [lindex $prev 1] + 0.5)}]

    # Generate the resistor array and measure it
    set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set p l $unit_l
    dict set p nx $cols
    dict set p m $rows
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
    set array_w [expr {([lindex $array_bb 2] - [lindex $array_bb 0]) / 200.0}]

    # Cell width
    set width [expr {ceil(max($strip_width, $array_w + 0.6) * 100.0) / 100.0}]
    set shift [expr {($width - $strip_width) / 2.0}]
    set index 0
    foreach s $slices {
        foreach key {cx xa xb} {dict set s $key [sprb_snap [expr {[dict get $s $key] + $shift}]]}
        lset slices $index $s
        incr index
    }

    # Head geometry of the 0.69 um resistor: end heads 2.16 um long, shared heads 3.97 um
    set col_x0 [expr {[lindex $heads 0] + 0.345}]
    set col_pitch [expr {([lindex $heads 2] - 0.345 - $col_x0) / ($cols - 1)}]
    set head_lo [lindex $heads 1]
    set head_hi [lindex $heads 3]
    set body [expr {$unit_l - 0.16}]
    set head_pitch [expr {$body + 3.97}]

    # Columns of the array, left to right: dummy, segments 0 to 2 and the fixed part of
    # the parallel bank (1, 2), branches 0 to 3 (3 to 18, 19 to 26, 27 to 30, 31, 32),
    # branch 4 and the fixed part to a (33, 34), dummy. Every run starts at the bottom,
    # so its switch node is on the bottom heads next to the channel.
    set drops [list b 1 y 2 p0 18 y 19 p1 26 y 27 p2 30 y 31 p3 32 p4 33 a 34]
    set runs {{1 1 2} {18 -1 16} {26 -1 8} {30 -1 4} {32 -1 2} {33 1 2}}

    # Channel between the strip and the array: pins of the switch columns, the array's
    # bottom heads and the two edge ports
    set channel_y0 [expr {$p_top + 0.6}]
    set pins {}
    foreach s $slices {
        lassign [dict get $s nets] net_a net_b
        lappend pins [list $net_a [dict get $s xa] below]
        lappend pins [list $net_b [dict get $s xb] below]
    }

    set array_x [expr {$width / 2.0}]
    set array_cx [sprb_snap [expr {$array_x - ([lindex $array_bb 0] + [lindex $array_bb 2]) / 400.0}]]
    set colx {}
    for {set i 0} {$i < $cols} {incr i} {
        lappend colx [expr {$array_cx + $col_x0 + $i * $col_pitch}]
    }
    foreach {net col} $drops {
        lappend pins [list $net [lindex $colx $col] above]
    }

    # The y node at the top of the last branch comes down on metal3 at a free x
    set want [expr {([lindex $colx 33] + [lindex $colx 34]) / 2.0}]
    set y_top_x $want
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * 0.05 * (($step + 1) / 2)}]
        set free 1
        foreach s $slices {
            foreach key {xa xb} {
                if {abs([dict get $s $key] - $x) < 0.7} {set free 0}
            }
        }
        if {$free} {set y_top_x $x; break}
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
    foreach net [array names track] {
        set track_y($net) [expr {$channel_y0 + 0.3 + 0.6 * $track($net)}]
    }
    set channel_y1 [expr {$channel_y0 + 0.6 * $tracks + 0.3}]

    # Array position: its guard ring sits just above the channel
    set array_y [sprb_snap [expr {$channel_y1 + 0.3 - [lindex $array_bb 1] / 200.0}]]
    set core_lo [expr {$array_y + $head_lo}]
    set core_hi [expr {$array_y + $head_hi}]
    set ring_top [expr {$array_y + [lindex $ring 3] - 0.085}]
    set ring_left [expr {$array_cx + [lindex $ring 0] + 0.085}]
    set ring_right [expr {$array_cx + [lindex $ring 2] - 0.085}]
    set height [expr {$array_y + [lindex $array_bb 3] / 200.0 + 0.3}]

    # Head centres and their half heights
    set head_y {}
    set head_h {}
    lappend head_y [expr {$core_lo + 1.08}]
    lappend head_h 0.95
    for {set j 1} {$j < $rows} {incr j} {
        lappend head_y [expr {$core_lo + 2.16 + $body + 3.97 / 2.0 + ($j - 1) * $head_pitch}]
        lappend head_h 1.85
    }
    lappend head_y [expr {$core_hi - 1.08}]
    lappend head_h 0.95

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
            set j [expr {($q % 2) ? 0 : $rows}]
            set x0 [expr {min([lindex $colx $c0], [lindex $colx $c1]) - 0.295}]
            set x1 [expr {max([lindex $colx $c0], [lindex $colx $c1]) + 0.295}]
            set yc [lindex $head_y $j]
            set hh [expr {[lindex $head_h $j] - 0.1}]
            sprb_paint m1 $x0 [expr {$yc - $hh}] $x1 [expr {$yc + $hh}]
        }
    }

    # Fill units shorted to their node: y below the parallel part, a below the fixed part
    foreach col {2 34} {
        set x [lindex $colx $col]
        sprb_paint m1 [expr {$x - 0.295}] [lindex $head_y 0] [expr {$x + 0.295}] [lindex $head_y 1]
    }

    # Join y at the ends of the parallel part and of the largest branch
    sprb_paint m1 [expr {[lindex $colx 2] - 0.295}] [expr {[lindex $head_y 0] - 0.85}] \
        [expr {[lindex $colx 3] + 0.295}] [expr {[lindex $head_y 0] + 0.85}]

    # Dummy columns: every head shorted and tied to the guard ring
    foreach {col ring_x} [list 0 $ring_left [expr {$cols - 1}] $ring_right] {
        set x [lindex $colx $col]
        sprb_paint m1 [expr {$x - 0.295}] [expr {$core_lo + 0.1}] [expr {$x + 0.295}] [expr {$core_hi - 0.1}]
        foreach j [list 0 [expr {$rows / 2}] $rows] {
            set yc [lindex $head_y $j]
            sprb_paint m1 [expr {min($x, $ring_x)}] [expr {$yc - 0.15}] [expr {max($x, $ring_x)}] [expr {$yc + 0.15}]
            sprb_mcon $ring_x $yc v
        }
    }

    # Taps n1, n2 and x inside the first columns, down on metal3 to the coarse switches
    set taps [list n1 1 4 -1.0 [dict get [lindex $slices 0] xb] \
                   n2 1 8 -1.0 [dict get [lindex $slices 1] xb] \
                   x 2 8 1.0 [dict get [lindex $slices 2] xb]]
    foreach {net col j dy target} $taps {
        set x [lindex $colx $col]
        set y [expr {[lindex $head_y $j] + $dy}]
        sprb_via1 $x $y h
        sprb_wire m2 0.3 $x $y $target $y
        sprb_via2 $target $y h
        sprb_wire m3 0.3 $target $y $target $track_y($net)
    }

    # The y node at the top of the last branch
    set xj [expr {([lindex $colx 33] + [lindex $colx 34]) / 2.0}]
    set yj [lindex $head_y $rows]
    sprb_via1 $xj $yj h
    sprb_wire m2 0.3 $xj $yj $y_top_x $yj
    sprb_via2 $y_top_x $yj h
    sprb_wire m3 0.3 $y_top_x $yj $y_top_x $track_y(y)
    sprb_via2 $y_top_x $track_y(y) h

    # Drops from the bottom heads to the channel tracks
    foreach {net col} $drops {
        set x [lindex $colx $col]
        sprb_wire m1 0.3 $x [lindex $head_y 0] $x $track_y($net)
        sprb_via1 $x $track_y($net) h
    }

    # Channel tracks
    foreach net [array names track] {
        sprb_paint m2 [expr {max(0, $track_lo($net) - 0.3)}] [expr {$track_y($net) - 0.15}] \
            [expr {min($width, $track_hi($net) + 0.3)}] [expr {$track_y($net) + 0.15}]
    }

    # Switch columns
    set nwells {}
    foreach s $slices {
        set cx [dict get $s cx]
        set xa [dict get $s xa]
        set xb [dict get $s xb]
        set n [dict get $s n]
        set p [dict get $s p]
        set name [dict get $s name]
        lassign [dict get $s nets] net_a net_b
        set x_trim [expr {$cx - 0.6}]
        set x_comp [expr {$cx + [dict get $inv_n first] + [dict get $inv_n pitch]}]

        # Switch NMOS on the vss rail, straps: A above its centre, B below
        set ny [expr {$vss_rail1 + [dict get $n ring_y]}]
        sprb_place $n ${name}_n $cx $ny
        set d [expr {min(1.5, max(0.3, [dict get $n w] / 4.0))}]
        if {[dict size $p]} {set d [expr {min($d, max(0.3, [dict get $p w] / 4.0))}]}
        sprb_strap $n $cx [expr {$ny + $d}] 0 $xa
        sprb_strap $n $cx [expr {$ny - $d}] 1 $xb
        sprb_via2 $xa [expr {$ny + $d}] v
        sprb_via2 $xb [expr {$ny - $d}] v
        set yb [sprb_gate_bars $n $cx $ny $x_trim $x_trim left]
        sprb_via1 $x_trim $yb h
        sprb_wire m2 0.28 $x_trim $yb $x_trim [expr {$yb - 0.45}]
        sprb_via2 $x_trim [expr {$yb - 0.45}] v
        sprb_ring_side h [expr {$ny - [dict get $n ring_y]}] \
            [expr {$cx - [dict get $n ring_x] + 0.2}] [expr {$cx + [dict get $n ring_x] - 0.2}]

        # Switch PMOS at the top of the column, its well and ring on node A
        if {[dict size $p]} {
            set py [expr {$p_top - [dict get $p ring_y]}]
            sprb_place $p ${name}_p $cx $py
            set ring_xl [expr {$cx - [dict get $p ring_x]}]
            sprb_strap $p $cx [expr {$py + $d}] 0 [expr {min($xa, $ring_xl)}]
            sprb_strap $p $cx [expr {$py - $d}] 1 $xb
            sprb_via2 $xa [expr {$py + $d}] v
            sprb_via2 $xb [expr {$py - $d}] v
            sprb_mcon $ring_xl [expr {$py + $d}] v
            sprb_via1 $ring_xl [expr {$py + $d}] v
            set yb [sprb_gate_bars $p $cx $py $x_comp $x_comp right]
            sprb_via1 $x_comp $yb h
            sprb_wire m2 0.28 $x_comp $yb $x_comp [expr {$yb - 0.45}]
            sprb_via2 $x_comp [expr {$yb - 0.45}] v
            lappend nwells [list $net_a [expr {$cx - [dict get $p well_x]}] \
                [expr {$py - [dict get $p well_y]}] [expr {$cx + [dict get $p well_x]}] \
                [expr {$py + [dict get $p well_y]}]]
        }

        # Links of A and B up to the channel
        sprb_wire m3 0.3 $xa [expr {$ny + $d}] $xa $track_y($net_a)
        sprb_via2 $xa $track_y($net_a) v
        sprb_wire m3 0.3 $xb [expr {$ny - $d}] $xb $track_y($net_b)
        sprb_via2 $xb $track_y($net_b) v

        # Trim line up from the bus to the NMOS gate
        set trim [dict get $s trim]
        sprb_via2 $x_trim $trim_y($trim) v
        sprb_wire m3 0.3 $x_trim $trim_y($trim) $x_trim [expr {$vss_rail1 + [dict get $n ring_y] \
            + [dict get $n pad_bottom] - 0.45}]

        # Local inverter for the PMOS gate
        if {[dict size $p]} {
            sprb_place $inv_p ${name}_ip $cx $inv_p_y
            sprb_place $inv_n ${name}_in $cx $inv_n_y
            set gx [sprb_gate $inv_n $cx 0]
            set xs [sprb_stripe $inv_n $cx 0]
            set xd [sprb_stripe $inv_n $cx 1]

            # Input: gates joined between the devices, tapped from the trim line
            sprb_gate_bars $inv_n $cx $inv_n_y $gx $gx left
            sprb_gate_bars $inv_p $cx $inv_p_y $gx $gx left
            sprb_paint m1 [expr {$gx - 0.145}] [expr {$inv_p_y + [dict get $inv_p pad_top] - 0.115}] \
                [expr {$gx + 0.145}] [expr {$inv_n_y + [dict get $inv_n pad_bottom] + 0.115}]
            sprb_wire m1 0.23 $x_trim $inv_mid $gx $inv_mid
            sprb_via1 $x_trim $inv_mid h
            sprb_wire m2 0.28 $x_trim $inv_mid $x_trim [expr {$inv_mid + 0.45}]
            sprb_via2 $x_trim [expr {$inv_mid + 0.45}] v

            # Output: drains joined on metal2, up to the switch PMOS on metal3
            sprb_via1 $xd $inv_n_y v
            sprb_via1 $xd $inv_p_y v
            sprb_wire m2 0.26 $xd $inv_p_y $xd $inv_n_y
            sprb_via2 $x_comp $inv_mid v
            sprb_wire m3 0.3 $x_comp $inv_mid $x_comp [expr {$p_top - [dict get $p ring_y] \
                + [dict get $p pad_bottom] - 0.45}]

            # Sources to the rings, rings to the rails
            foreach {info y} [list $inv_n $inv_n_y $inv_p $inv_p_y] {
                set rx [expr {$cx - [dict get $info ring_x]}]
                sprb_mcon $rx $y v
                sprb_wire m1 0.23 $rx $y $xs $y
            }
            sprb_ring_side h $vss_rail0 [expr {$cx - [dict get $inv_n ring_x] + 0.2}] \
                [expr {$cx + [dict get $inv_n ring_x] - 0.2}]
            sprb_ring_side h $vdd_rail [expr {$cx - [dict get $inv_p ring_x] + 0.2}] \
                [expr {$cx + [dict get $inv_p ring_x] - 0.2}]
        }
    }

    # Join the wells that share a net where they come closer than the spacing rule
    set nwells [lsort -real -index 1 $nwells]
    for {set i 0} {$i < [llength $nwells] - 1} {incr i} {
        lassign [lindex $nwells $i] net0 ax0 ay0 ax1 ay1
        lassign [lindex $nwells [expr {$i + 1}]] net1 bx0 by0 bx1 by1
        if {$net0 eq $net1 && $bx0 - $ax1 < 1.27} {
            sprb_paint nwell $ax1 [expr {max($ay0, $by0)}] $bx0 [expr {min($ay1, $by1)}]
        }
    }

    # One well across the inverter PMOS, to the cell edges so that neighbours merge
    set wy [dict get $inv_p well_y]
    sprb_paint nwell 0 [expr {$inv_p_y - $wy}] $width [expr {$inv_p_y + $wy}]

    # Rails: vdd on the inverter PMOS rings, vss between the NMOS rows
    sprb_paint m1 0 [expr {$vdd_rail - 0.15}] $width [expr {$vdd_rail + 0.15}]
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 2.0}]} {
        sprb_via1 $x $vdd_rail h
    }
    sprb_paint m1 0 [expr {$vss_rail0 - 0.15}] $width [expr {$vss_rail1 + 0.15}]

    # Top vss strap on the array guard ring
    sprb_ring_side h $ring_top [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}]
    sprb_paint m1 0 [expr {$ring_top - 0.15}] $width [expr {$ring_top + 0.15}]
    set top_strap [list [expr {$height - 1.0}] $height]
    sprb_paint m2 0 [lindex $top_strap 0] $width [lindex $top_strap 1]
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 2.0}]} {
        sprb_via1 $x $ring_top h
    }

    # vss straps on both edges, joined to every vss rail and strap
    foreach x0 [list 0 [expr {$width - 1.0}]] {
        set xc [expr {$x0 + 0.5}]
        sprb_paint m3 $x0 0 [expr {$x0 + 1.0}] $height
        sprb_via2 $xc 0.5 v
        sprb_via2 $xc [expr {$height - 0.5}] v
        sprb_via1 $xc [expr {($vss_rail0 + $vss_rail1) / 2.0}] h
        sprb_via2 $xc [expr {($vss_rail0 + $vss_rail1) / 2.0}] h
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
