# C1 capacitor pair

# Paint a rectangle given in um, snapped to the 5 nm grid
proc cint_paint {layer x0 y0 x1 y1} {
    set coords {}
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend coords [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$coords
    paint $layer
}

# Label a port on metal over a rectangle
proc cint_port {name layer x0 y0 x1 y1} {
    cint_paint $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc draw_c1pair {} {
    # Unit capacitor and array
    set unit_w 20.08
    set unit_l 20.08
    # Core columns from left to right: A is the first capacitor (tp, bp), B the second.
    # The order is antisymmetric, so both centroids fall on the array centre.
    set pattern {A B B A B A A B}
    set core_rows 4
    set pitch_x 23.4
    set pitch_y 20.92
    set spine_w 0.9
    set bus_w 2.0
    # Magic's capm.11 keeps unrelated metal3 1.34 um from a MiM cap
    set capm_clear 1.44

    # Start from an empty cell, as a copy on disk may be loaded
    load c1pair
    select top cell
    select area
    delete
    set saved_units [units]
    units internal
    set cols [expr {[llength $pattern] + 2}]
    set rows [expr {$core_rows + 2}]

    # Generate the unit
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $unit_w
    dict set p l $unit_l
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cint_proto {*}$p
    set unit [instance list celldef cint_proto]
    select cell cint_proto
    set bb [box values]
    delete
    select clear

    # Unit geometry about its origin: bottom plate, MiM cap, top plate, bottom-plate strip on metal4
    set plate_hx [expr {([lindex $bb 2] - [lindex $bb 0]) / 400.0}]
    set plate_hy [expr {([lindex $bb 3] - [lindex $bb 1]) / 400.0}]
    set capm_x0 [expr {-$plate_hx + 0.2}]
    set capm_x1 [expr {$capm_x0 + $unit_w}]
    set capm_hy [expr {$plate_hy - 0.2}]
    set top_x0 [expr {$capm_x0 + 0.195}]
    set top_x1 [expr {$capm_x1 - 0.195}]
    set top_hy [expr {$capm_hy - 0.195}]
    set strip_x0 [expr {$plate_hx - 0.5}]

    # Origin of the first unit, so that the cell starts at (0, 0)
    set ox $plate_hx
    set oy [expr {$capm_hy + $capm_clear + 2 * $bus_w + 0.5}]

    # Place the units, dummies in the outer ring
    for {set k 0} {$k < $cols} {incr k} {
        for {set r 0} {$r < $rows} {incr r} {
            set x [expr {$ox + $k * $pitch_x}]
            set y [expr {$oy + $r * $pitch_y}]
            set dummy [expr {$k == 0 || $k == $cols - 1 || $r == 0 || $r == $rows - 1}]
            if {$dummy} {
                set name cdummy_${k}_$r
            } else {
                set name c[lindex $pattern [expr {$k - 1}]]_${k}_$r
            }
            set inst [getcell $unit child 0 0 parent ${x}um ${y}um]
            select cell $inst
            identify $name
            select clear

            # Short a dummy's top plate to its bottom-plate strip
            if {$dummy} {
                cint_paint m4 [expr {$x + $top_x1 - 1.0}] [expr {$y - 3.0}] \
                    [expr {$x + $strip_x0 + 0.2}] [expr {$y + 3.0}]
            }
        }
    }

    # Join each column's bottom plates into one metal3 strip
    set y_low [expr {$oy - $plate_hy}]
    set y_high [expr {$oy + ($rows - 1) * $pitch_y + $plate_hy}]
    for {set k 0} {$k < $cols} {incr k} {
        set x [expr {$ox + $k * $pitch_x}]
        cint_paint m3 [expr {$x - $plate_hx}] $y_low [expr {$x + $plate_hx}] $y_high
    }

    # Buses: bp and tn below the array, bn and tp above
    set x_left 0
    set x_right [expr {$ox + ($cols - 1) * $pitch_x + $plate_hx}]
    set bp_y1 [expr {$oy - $capm_hy - $capm_clear}]
    set bp_y0 [expr {$bp_y1 - $bus_w}]
    set tn_y1 [expr {$bp_y0 - 0.5}]
    set tn_y0 [expr {$tn_y1 - $bus_w}]
    set top_capm [expr {$oy + ($rows - 1) * $pitch_y + $capm_hy}]
    set bn_y0 [expr {$top_capm + $capm_clear}]
    set bn_y1 [expr {$bn_y0 + $bus_w}]
    set tp_y0 [expr {$bn_y1 + 0.5}]
    set tp_y1 [expr {$tp_y0 + $bus_w}]
    cint_port bp m3 $x_left $bp_y0 $x_right $bp_y1
    cint_port tn m3 $x_left $tn_y0 $x_right $tn_y1
    cint_port bn m3 $x_left $bn_y0 $x_right $bn_y1
    cint_port tp m3 $x_left $tp_y0 $x_right $tp_y1

    # Tie the side dummy columns to the bottom plate of their neighbour
    cint_paint m3 $x_left $bp_y1 [expr {$ox + $plate_hx}] $y_low
    set x [expr {$ox + ($cols - 1) * $pitch_x}]
    cint_paint m3 [expr {$x - $plate_hx}] $y_high [expr {$x + $plate_hx}] $bn_y0

    # Route every core column: bottom plate on metal3, top plate by a metal4 spine on its left
    for {set k 1} {$k < $cols - 1} {incr k} {
        set x [expr {$ox + $k * $pitch_x}]
        set cap [lindex $pattern [expr {$k - 1}]]
        set spine_x1 [expr {$x + $top_x0 - 0.45}]
        set spine_x0 [expr {$spine_x1 - $spine_w}]
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [expr {$oy + $r * $pitch_y}]
            cint_paint m4 $spine_x0 [expr {$y - $top_hy}] [expr {$x + $top_x0 + 0.5}] [expr {$y + $top_hy}]
        }
        set first [expr {$oy + $pitch_y - $top_hy}]
        set last [expr {$oy + ($rows - 2) * $pitch_y + $top_hy}]
        if {$cap eq "A"} {
            # A: bottom plate down to bp, top plate up to tp
            cint_paint m3 [expr {$x - $plate_hx}] $bp_y1 [expr {$x + $plate_hx}] $y_low
            cint_paint m4 $spine_x0 $first $spine_x1 $tp_y1
            cint_paint via3 [expr {$spine_x0 + 0.1}] [expr {$tp_y0 + 0.1}] \
                [expr {$spine_x1 - 0.1}] [expr {$tp_y1 - 0.1}]
        } else {
            # B: bottom plate up to bn, top plate down to tn
            cint_paint m3 [expr {$x - $plate_hx}] $y_high [expr {$x + $plate_hx}] $bn_y0
            cint_paint m4 $spine_x0 $tn_y0 $spine_x1 $last
            cint_paint via3 [expr {$spine_x0 + 0.1}] [expr {$tn_y0 + 0.1}] \
                [expr {$spine_x1 - 0.1}] [expr {$tn_y1 - 0.1}]
        }
    }
    select clear
    units {*}$saved_units
    return [list $x_right $tp_y1]
}
