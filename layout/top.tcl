# Snap a length in um to the 5 nm grid
proc top_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in um
proc top_rect {layer x1 y1 x2 y2} {
    set xa [top_grid [expr {min($x1, $x2)}]]
    set xb [top_grid [expr {max($x1, $x2)}]]
    set ya [top_grid [expr {min($y1, $y2)}]]
    set yb [top_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a wire of a given width between two points on one axis
proc top_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        top_rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        top_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

# Draw one via with its landing pads
proc top_via {cut x y} {
    switch $cut {
        via1 {
            top_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            top_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            top_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            top_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            top_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            top_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via3 {
            top_rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
            top_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            top_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

# Draw the vias from metal bottom up to metal top at (x, y)
proc top_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        top_via via$level $x $y
    }
    if {$bottom <= 3 && $top >= 3} {
        top_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Bounding box in um of a cell drawn earlier
proc top_bbox {cell} {
    load $cell
    select top cell
    set um {}
    foreach value [box values] {lappend um [expr {$value / 200.0}]}
    return $um
}

# Rectangle in um of a port label of a cell drawn earlier, in the cell's own coordinates
proc top_label {cell name} {
    load $cell
    select top cell
    findlabel $name
    set um {}
    foreach value [box values] {lappend um [expr {$value / 200.0}]}
    return $um
}

# Box in um of one layer inside a cell, in its top (1) or bottom (-1) half
proc top_probe {cell layer half} {
    load $cell
    select top cell
    set bb [box values]
    if {$half > 0} {
        box values [lindex $bb 0] 1 [lindex $bb 2] [lindex $bb 3]
    } else {
        box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] -1
    }
    select area $layer
    set found [select bbox]
    select clear
    set um {}
    foreach value $found {lappend um [expr {$value / 200.0}]}
    return $um
}

# Place a cell with its origin at (x, y) um
proc top_place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [top_grid $x]um [top_grid $y]um
    identify $name
    select clear
}

# Label a port on a metal rectangle
proc top_port {name layer x1 y1 x2 y2} {
    top_rect $layer $x1 $y1 $x2 $y2
    box [top_grid $x1]um [top_grid $y1]um [top_grid $x2]um [top_grid $y2]um
    label $name c $layer
    port make
}

# Name an inner net on a metal rectangle, for probes
proc top_name {name layer x1 y1 x2 y2} {
    box [top_grid $x1]um [top_grid $y1]um [top_grid $x2]um [top_grid $y2]um
    label $name c $layer
}

# Generate one phase-lead resistor cell and return its name
proc top_resistor {name l} {
    set parameters [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
    dict set parameters l $l
    dict set parameters guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

# Draw the cell integ_in: op-amp, eight banks, the C1 pair and the phase-lead resistors
proc draw_integ_in {} {
    draw_opamp
    lassign [draw_sprb] bank_w bank_h
    lassign [draw_c1pair] c1_w c1_h
    set opamp_box [top_bbox opamp]
    set opamp_half [lindex $opamp_box 2]
    set opamp_h [lindex $opamp_box 3]
    set rz_l 3.37
    set rz_cell [top_resistor rz_proto $rz_l]
    set rz_metal_top [top_probe $rz_cell metal1 1]
    set rz_metal_bottom [top_probe $rz_cell metal1 -1]

    if {[cellname list exists integ_in] ne "0"} {
        cellname delete integ_in
    }
    cellname create integ_in
    load integ_in

    # Floorplan: C1 pair at the origin, the op-amp upside down to its right with its
    # ports facing up, a routing channel above both, and the eight banks upside down
    # above the channel with their trim bus along the top edge
    set rz_gap 16.0
    set opamp_x [expr {$c1_w + $rz_gap + $opamp_half}]
    set opamp_top $c1_h
    set pitch 1.4
    set channel [expr {$c1_h + 1.5}]
    set tracks {vgp vgn outp outn fbp fbn inp inn oap oan cmo cmc vcm}
    foreach net $tracks {
        dict set track $net [expr {$channel + 0.6 + $pitch * [lsearch $tracks $net]}]
    }
    set bank_y [expr {$channel + $pitch * [llength $tracks] + 1.5}]
    set gap 2.6
    set banks {
        inp1 inp vgn inn1 inn vgp inp2 inp vgn inn2 inn vgp
        ownp outp vgn ownn outn vgp fbp fbp vgn fbn fbn vgp
    }
    set bank_top [expr {$bank_y + $bank_h}]
    set row_end [expr {8 * ($bank_w + $gap) + $gap}]
    set supply_vss [expr {max($row_end, $opamp_x + $opamp_half) + 2.0}]
    set supply_vdd [expr {$supply_vss + 3.0}]
    set left -5.0
    set right [expr {$supply_vdd + 2.5}]

    # Place the blocks
    top_place c1pair c1pair 0 0
    top_place opamp amp $opamp_x $opamp_top 180
    set k 0
    foreach {name a b} $banks {
        set x [expr {$gap + $k * ($bank_w + $gap)}]
        top_place sprb bank_$name $x $bank_top v
        dict set bank_x $name $x
        incr k
    }
    top_place $rz_cell rzn [expr {$c1_w + 4.0}] [expr {$c1_h - 18.0}]
    top_place $rz_cell rzp [expr {$c1_w + 10.5}] [expr {$c1_h - 18.0}]

    # Draw the channel tracks; the op-amp's own nets run from their trunks to the right edge
    foreach net $tracks {
        set y [dict get $track $net]
        switch $net {
            vgp - vgn {top_wire metal2 0.6 -3.5 $y [expr {$opamp_x + 34.5}] $y}
            outp - outn {top_wire metal2 0.6 0 $y $right $y}
            fbp - fbn - inp - inn {top_wire metal2 0.6 $left $y $row_end $y}
            default {top_wire metal2 0.6 [expr {$opamp_x - 36.0}] $y $right $y}
        }
    }

    # Run each bank's a and b down its side gap to the channel
    foreach {name a b} $banks {
        set x [dict get $bank_x $name]
        lassign [top_label sprb a] ax1 ay1 ax2 ay2
        lassign [top_label sprb b] bx1 by1 bx2 by2
        load integ_in
        set ya [expr {$bank_top - ($ay1 + $ay2) / 2.0}]
        set yb [expr {$bank_top - ($by1 + $by2) / 2.0}]
        set xa [expr {$x + $bank_w + 0.85}]
        set xb [expr {$x - 0.85}]
        top_wire metal2 0.3 [expr {$x + $ax1}] $ya [expr {$xa + 0.2}] $ya
        top_wire metal2 0.3 [expr {$xb - 0.2}] $yb [expr {$x + $bx2}] $yb
        top_via via2 $xa $ya
        top_via via2 $xb $yb
        top_wire metal3 0.5 $xa [dict get $track $a] $xa $ya
        top_wire metal3 0.5 $xb [dict get $track $b] $xb $yb
        top_via via2 $xa [dict get $track $a]
        top_via via2 $xb [dict get $track $b]
    }

    # Bridge the trim bus and the supplies across the gaps, out to the left edge
    foreach pin {vss vdd trim_coarse[2] trim_coarse[1] trim_coarse[0]
                 trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0]} {
        lassign [top_label sprb $pin] x1 y1 x2 y2
        load integ_in
        set ya [expr {$bank_top - $y2}]
        set yb [expr {$bank_top - $y1}]
        set end [expr {$pin in {vss vdd} ? $supply_vdd + 1.0 : $row_end}]
        top_rect metal2 $left $ya $end $yb
        top_port $pin metal2 $left $ya [expr {$left + 1.0}] $yb
        dict set bus $pin [list $ya $yb]
    }

    # Join the op-amp's vss (its top strap) and vdd (its bottom strap) to the bus
    lassign [top_label opamp vss] x1 y1 x2 y2
    load integ_in
    set vss_y [expr {$opamp_top - ($y1 + $y2) / 2.0}]
    lassign [top_label opamp vdd] x1 y1 x2 y2
    load integ_in
    set vdd_y [expr {$opamp_top - ($y1 + $y2) / 2.0}]
    top_wire metal2 2.0 [expr {$opamp_x + $opamp_half - 1.0}] $vss_y [expr {$supply_vss + 1.0}] $vss_y
    top_wire metal2 2.0 [expr {$opamp_x + $opamp_half - 1.0}] $vdd_y [expr {$supply_vdd + 1.0}] $vdd_y
    foreach {net x y0} [list vss $supply_vss $vss_y vdd $supply_vdd $vdd_y] {
        lassign [dict get $bus $net] ya yb
        set yc [expr {($ya + $yb) / 2.0}]
        top_wire metal4 2.0 $x [expr {$y0 - 1.0}] $x [expr {$yc + 0.4}]
        foreach y [list $y0 $yc] {
            foreach dx {-0.5 0.5} {
                top_stack [expr {$x + $dx}] $y 2 4
            }
        }
    }

    # Bring the op-amp's port trunks up to their tracks
    foreach {pin net} {inp vgp inn vgn outp oap outn oan cmo cmo cmc cmc vcm vcm} {
        lassign [top_label opamp $pin] x1 y1 x2 y2
        load integ_in
        set x [expr {$opamp_x - ($x1 + $x2) / 2.0}]
        set y [dict get $track $net]
        top_wire metal3 0.4 $x [expr {$opamp_top - 0.5}] $x [expr {$y + 0.2}]
        top_via via2 $x $y
    }

    # Take ibias down from the op-amp's lower edge to the cell's
    lassign [top_label opamp ibias] x1 y1 x2 y2
    load integ_in
    set x [expr {$opamp_x - ($x1 + $x2) / 2.0}]
    top_wire metal3 0.4 $x 0 $x [expr {$opamp_top - $y1}]
    top_port ibias metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0

    # C1 top plates: tp straight up to vgn, tn round the left side to vgp
    lassign [top_label c1pair tp] x1 y1 x2 y2
    lassign [top_label c1pair tn] tx1 ty1 tx2 ty2
    load integ_in
    set x [expr {$c1_w / 2.0}]
    top_wire metal3 1.0 $x $y1 $x [expr {[dict get $track vgn] + 0.3}]
    top_via via2 $x [dict get $track vgn]
    top_rect metal3 -3.5 $ty1 0 $ty2
    set y [expr {($ty1 + $ty2) / 2.0}]
    top_stack -3.0 $y 3 4
    top_wire metal4 1.0 -3.0 [expr {$y - 0.3}] -3.0 [expr {[dict get $track vgp] + 0.3}]
    top_stack -3.0 [dict get $track vgp] 2 4

    # Phase-lead resistors: bn to the top of rzn, bp up the gap to the bottom of rzp
    set xn [expr {$c1_w + 4.0}]
    set xp [expr {$c1_w + 10.5}]
    set yr [expr {$c1_h - 18.0}]
    set head_top [expr {$yr + ([lindex $rz_metal_top 1] + [lindex $rz_metal_top 3]) / 2.0}]
    set head_bottom [expr {$yr + ([lindex $rz_metal_bottom 1] + [lindex $rz_metal_bottom 3]) / 2.0}]
    lassign [top_label c1pair bn] x1 y1 x2 y2
    lassign [top_label c1pair bp] px1 py1 px2 py2
    load integ_in
    top_rect metal3 $c1_w $y1 [expr {$xn + 0.5}] $y2
    top_wire metal3 1.0 $xn $head_top $xn $y2
    top_stack $xn $head_top 1 3
    top_rect metal3 $c1_w $py1 [expr {$xp + 0.5}] $py2
    top_wire metal3 1.0 $xp $py1 $xp $head_bottom
    top_stack $xp $head_bottom 1 3

    # The other ends up to outp and outn on metal4, over the resistors
    foreach {x y net} [list $xn $head_bottom outn $xp $head_top outp] {
        top_stack $x $y 1 4
        top_wire metal4 1.0 $x [expr {$y - 0.5}] $x [expr {[dict get $track $net] + 0.3}]
        top_stack $x [dict get $track $net] 2 4
    }

    # Ports on the channel tracks, and names on the virtual grounds
    foreach net {inp inn fbp fbn} {
        set y [dict get $track $net]
        top_port $net metal2 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
    }
    foreach net {outp outn oap oan cmo cmc vcm} {
        set y [dict get $track $net]
        top_port $net metal2 [expr {$right - 1.0}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    }
    foreach net {vgp vgn} {
        set y [dict get $track $net]
        top_name $net metal2 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
    }
    select clear
    return [list [expr {$right - $left}] $bank_top]
}
