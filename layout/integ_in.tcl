# Javrel input integrator layout

# MIM unit sizes in um: C1, the Bessel sub-array and the dummy ring's strips
# The sub-array's unit must equal w of csub in spice/integ_in.spice.
array set unit {
    c1 20.08
    bessel 18.94
    ring 2.0
}

# Drawing helpers

# Snap a length in um to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a square of side size centred on (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a line of a given width between two points on one axis; with ends set,
# the line runs on by half its width past both points
proc line {layer width x1 y1 x2 y2 {ends 0}} {
    set half [expr {$width / 2.0}]
    set run [expr {$ends ? $half : 0.0}]
    foreach v {x1 y1 x2 y2} {set $v [on_grid [set $v]]}
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $run}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $run}]
    } else {
        rect $layer [expr {min($x1, $x2) - $run}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $run}] [expr {$y1 + $half}]
    }
}

# Draw one contact or via with its landing pads at (x, y): square pads, or with
# dir v or h the narrow pads of the banks, longer along that axis
proc via {cut x y {dir {}}} {
    if {$dir eq ""} {
        switch $cut {
            via1 {
                square metal1 $x $y 0.32
                square metal2 $x $y 0.32
                square via1 $x $y 0.26
            }
            via2 {
                square metal2 $x $y 0.4
                square metal3 $x $y 0.4
                square via2 $x $y 0.28
            }
            via3 {
                square metal3 $x $y 0.42
                square metal4 $x $y 0.4
                square via3 $x $y 0.32
            }
            via4 {
                square metal4 $x $y 1.18
                square metal5 $x $y 1.6
                square via4 $x $y 1.18
            }
        }
        return
    }
    set x [on_grid $x]
    set y [on_grid $y]
    switch $cut {
        mcon {
            lassign [expr {$dir eq "v" ? {0.115 0.145} : {0.145 0.115}}] ex ey
            rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
            square mcon $x $y 0.17
        }
        via1 {
            lassign [expr {$dir eq "v" ? {0.13 0.16} : {0.16 0.13}}] ex ey
            rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
            rect metal2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
            square via1 $x $y 0.26
        }
        via2 {
            lassign [expr {$dir eq "v" ? {0.14 0.185} : {0.185 0.14}}] ex ey
            rect metal2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
            square metal3 $x $y 0.33
            square via2 $x $y 0.28
        }
    }
}

# Draw the vias from metal bottom up to metal top at (x, y)
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        via via$level $x $y
    }
    if {$bottom <= 3 && $top >= 3} {
        square metal3 $x $y 0.5
    }
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Name an inner net on a metal rectangle, for probes
proc name_net {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
}

# Place a cell with its origin at (x, y) um
proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    select clear
}

# Generate a kit device as a cell of its own and return the cell's name; with
# size_var set, that variable gets the cell's box in um about its origin
proc generate {name device parameters {size_var {}}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    if {$size_var ne ""} {
        upvar $size_var size
        set size {}
        foreach value [box values] {lappend size [expr {$value / 200.0}]}
    }
    delete
    select clear
    return $cell
}

# Generate a kit device and place its origin at (x, y) um
proc device {name device parameters x y {orient 0}} {
    set cell [generate $name $device $parameters]
    place $cell $name $x $y $orient
    return $cell
}

# Bounding box in um of one layer of a cell (the loaded one by default), in its
# top (1) or bottom (-1) half or whole (0); {} where the layer is absent
proc probe {layer {half 0} {cell {}}} {
    if {$cell ne ""} {load $cell}
    select top cell
    set bb [box values]
    if {$half > 0} {
        box values [lindex $bb 0] 1 [lindex $bb 2] [lindex $bb 3]
    } elseif {$half < 0} {
        box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] -1
    }
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq {0 0 1 1}} {return {}}
    set um {}
    foreach value $found {lappend um [expr {$value / 200.0}]}
    return $um
}

# Bounding box in um of a cell drawn earlier
proc cell_box {cell} {
    load $cell
    select top cell
    set um {}
    foreach value [box values] {lappend um [expr {$value / 200.0}]}
    return $um
}

# Rectangle in um of a port label of a cell drawn earlier, in the cell's own coordinates
proc label_box {cell name} {
    load $cell
    select top cell
    findlabel $name
    set um {}
    foreach value [box values] {lappend um [expr {$value / 200.0}]}
    return $um
}

# Devices with guard rings

# Generate a MOS device with its guard ring once, and measure it about its centre
proc mos_device {dev w l nf} {
    global mos_devices
    set key [list $dev $w $l $nf]
    if {[info exists mos_devices($key)]} {return $mos_devices($key)}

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
    set cell [generate probe_inst $dev $p]

    # Thin and thick oxide devices paint different types
    load $cell
    set contacts [probe ndiffc]
    set ring [probe psubdiffcont]
    set ring_diff [probe psubdiff]
    if {![llength $contacts]} {
        set contacts [probe mvndiffc]
        set ring [probe mvpsubdiffcont]
        set ring_diff [probe mvpsubdiff]
    }
    if {![llength $contacts]} {
        set contacts [probe pdiffc]
        set ring [probe nsubdiffcont]
        set ring_diff [probe nsubdiff]
    }
    set top [probe polycont 1]
    set bottom [probe polycont -1]
    set metal [probe m1]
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
    set mos_devices($key) $info
    return $info
}

# X of source/drain stripe k of a device centred at cx
proc mos_stripe {info cx k} {
    return [expr {$cx + [dict get $info first] + $k * [dict get $info pitch]}]
}

# X of gate g of a device centred at cx
proc mos_gate {info cx g} {
    return [expr {$cx + [dict get $info first] + ($g + 0.5) * [dict get $info pitch]}]
}

# Bar the gate pads on metal1 and return the y of the bottom bar. Where the gates have
# pads at both ends, both rows get a bar, as a lone pad of a short gate is under the
# minimum metal1 area, and alternating pads are joined on the given side.
proc mos_gate_bars {info cx cy x_from x_to join_side} {
    set nf [dict get $info nf]
    set yb [expr {$cy + [dict get $info pad_bottom]}]
    set g0 [mos_gate $info $cx 0]
    set g1 [mos_gate $info $cx [expr {$nf - 1}]]
    # A gate of L 0.5 or less gets a narrower bar, to keep 0.14 um from its stripes
    set reach [expr {[dict get $info l] > 0.5 ? 0.21 : 0.14}]
    set bottom [list [expr {min($g0 - $reach, $x_from)}] [expr {max($g1 + $reach, $x_to)}]]
    if {[dict get $info pad_top] ne {}} {
        set yt [expr {$cy + [dict get $info pad_top]}]
        set top [list [expr {$g0 - 0.21}] [expr {$g1 + 0.21}]]
        if {[dict get $info alternate]} {
            if {$nf == 2} {set top [list [expr {$g1 - 0.21}] [expr {$g1 + 0.21}]]}
            if {$join_side eq "left"} {
                set xj [expr {[mos_stripe $info $cx 0] - 0.38}]
                lset bottom 0 [expr {min([lindex $bottom 0], $xj - 0.085)}]
                lset top 0 [expr {min([lindex $top 0], $xj - 0.085)}]
            } else {
                set xj [expr {[mos_stripe $info $cx $nf] + 0.38}]
                lset bottom 1 [expr {max([lindex $bottom 1], $xj + 0.085)}]
                lset top 1 [expr {max([lindex $top 1], $xj + 0.085)}]
            }
            rect m1 [expr {$xj - 0.085}] [expr {$yb - 0.115}] [expr {$xj + 0.085}] [expr {$yt + 0.115}]
        }
        rect m1 [lindex $top 0] [expr {$yt - 0.13}] [lindex $top 1] [expr {$yt + 0.13}]
    }
    rect m1 [lindex $bottom 0] [expr {$yb - 0.13}] [lindex $bottom 1] [expr {$yb + 0.13}]
    return $yb
}

# Strap every other stripe (parity 0 or 1) onto a metal2 bar at y reaching x_end.
# With from set, each stripe's metal1 is first carried from y = from to the via.
proc mos_strap {info cx y parity x_end {from {}}} {
    set nf [dict get $info nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [mos_stripe $info $cx $k]
        if {$from ne {}} {
            rect m1 [expr {$x - 0.13}] [expr {min($from, $y)}] [expr {$x + 0.13}] [expr {max($from, $y)}]
        }
        via via1 $x $y v
        lappend xs $x
    }
    set x0 [expr {min([lindex $xs 0], $x_end)}]
    set x1 [expr {max([lindex $xs end], $x_end)}]
    rect m2 [expr {$x0 - 0.14}] [expr {$y - 0.185}] [expr {$x1 + 0.14}] [expr {$y + 0.185}]
}

# Tie a guard ring to metal1 with contacts along one side between a and b
proc ring_contacts {side fixed a b} {
    set n [expr {max(1, int(($b - $a) / 0.6))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$a + ($b - $a) * $i / double($n)}]
        if {$side eq "h"} {via mcon $t $fixed h} else {via mcon $fixed $t v}
    }
}

# Op-amp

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
    device $name sky130_fd_pr__$device $parameters $x0 [expr {$y0 + $sign * $shift}] [expr {$flip ? "v" : "0"}]

    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set pad_low [expr {$half + $gate_offset - 0.03}]
    set pad_high [expr {$half + $gate_offset + 0.2}]
    set first [expr {$x0 - $nf * $pitch / 2.0}]

    # Draw the tracks used by this row
    foreach net [lsort -unique [concat $strips $gates]] {
        if {[dict exists $tracks $net] && [lindex [dict get $tracks $net] 0] ne "rail"} {
            lassign [dict get $tracks $net] y xl xr
            rect metal2 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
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
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - $sign * ($half - 0.2)}] [expr {$x + 0.13}] $y
            continue
        }
        set y [lindex $track 0]
        set r [expr {$sign * ($y - $y0)}]
        if {$r > $half - 0.16} {
            error "$name: the track of $net at $y is on the gate side"
        }
        if {$r < -$half + 0.16} {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - $sign * ($half - 0.2)}] [expr {$x + 0.13}] [expr {$y - $sign * 0.16}]
        }
        via via1 $x $y
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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
            rect metal1 [expr {$left - 0.115}] $inner [expr {$left + 0.445}] $outer
        } elseif {$i == $nf - 1 && $net eq [lindex $strips end]} {
            rect metal1 [expr {$right - 0.445}] $inner [expr {$right + 0.115}] $outer
        } else {
            if {![dict exists $tracks $net]} {
                error "$name: gate $i on $net has no track"
            }
            set y [lindex [dict get $tracks $net] 0]
            if {$sign * ($y - $y0) < $pad_low + 0.16} {
                error "$name: the track of gate net $net at $y is not beyond the gate contacts"
            }
            rect metal1 [expr {$centre - 0.16}] [expr {$y0 + $sign * $pad_low}] [expr {$centre + 0.16}] [expr {$y + $sign * 0.16}]
            via via1 $centre $y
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
    rect $diff $xa $ya $xb $yb
    if {($xb - $xa) > ($yb - $ya)} {
        set ym [expr {($ya + $yb) / 2.0}]
        set xa [expr {$xa + 0.14}]
        set xb [expr {$xb - 0.14}]
        rect locali [expr {$xa - 0.08}] [expr {$ym - 0.085}] [expr {$xb + 0.08}] [expr {$ym + 0.085}]
        rect $cont $xa [expr {$ym - 0.085}] $xb [expr {$ym + 0.085}]
        rect viali $xa [expr {$ym - 0.085}] $xb [expr {$ym + 0.085}]
        rect metal1 [expr {$xa - 0.06}] [expr {$ym - 0.145}] [expr {$xb + 0.06}] [expr {$ym + 0.145}]
    } else {
        set xm [expr {($xa + $xb) / 2.0}]
        set ya [expr {$ya + 0.14}]
        set yb [expr {$yb - 0.14}]
        rect locali [expr {$xm - 0.085}] [expr {$ya - 0.08}] [expr {$xm + 0.085}] [expr {$yb + 0.08}]
        rect $cont [expr {$xm - 0.085}] $ya [expr {$xm + 0.085}] $yb
        rect viali [expr {$xm - 0.085}] $ya [expr {$xm + 0.085}] $yb
        rect metal1 [expr {$xm - 0.145}] [expr {$ya - 0.06}] [expr {$xm + 0.145}] [expr {$yb + 0.06}]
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
    device $name sky130_fd_pr__$device $parameters $x0 $y0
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
    rect metal1 [expr {min($xa, $xb) - $half}] $inner [expr {max($xa, $xb) + $half}] $outer
}

# Run a metal1 stub from a segment head out to a metal2 track at y and drop a via
proc opamp_res_stub {x y0 l end y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + $end * ($l / 2.0 + 1.8)}] [expr {$x + 0.13}] [expr {$y + $end * 0.16}]
    via via1 $x $y
}

# Track description {y xl xr} at offset dy from a row centre
proc opamp_t {y dy xl xr} {
    return [list [expr {$y + $dy}] $xl $xr]
}

# Metal2 track from xa to xb centred on y
proc opamp_track {xa xb y} {
    rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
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
        rect metal1 [expr {$tap - 0.145}] $inner [expr {$x + $half}] $outer
    } else {
        rect metal1 [expr {$x - $half}] $inner [expr {$tap + 0.145}] $outer
    }
}

# Place a column of ny unit MIM capacitors centred on (x, y)
proc opamp_mim {name w l ny x y {orient 0}} {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters ny $ny
    device $name sky130_fd_pr__cap_mim_m3_1 $parameters $x $y $orient
}

# Drop a via2 from a metal2 track onto the metal3 trunk at x, and note the reach
proc opamp_drop {reach_name x y} {
    upvar $reach_name reach
    via via2 $x $y
    dict lappend reach $x $y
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
    rect metal2 [expr {$cm1_x - 0.15}] 23.925 [expr {$cm1_x + 0.15}] 31.8
    stack $cm1_x 31.8 2 4
    rect metal4 [expr {$cm1_x - 0.2}] 31.6 [expr {$cm1_x + 0.2}] 33.2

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
    via via1 -$edge [expr {$y - 1.2}]
    via via1 $edge [expr {$y - 1.2}]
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
    via via1 -$edge $y
    via via1 $edge $y
    foreach {net dy} {d1p -0.6 d1n 0.6 cmc 1.325} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the second-stage sinks M5/M6
    set y $second
    lassign [opamp_unit_row ABBAABBA 1 outp outn nbias nbias vss] strips gates
    opamp_mos_row M56 nfet_01v8 4.25 1 0 $y $strips $gates \
        [dict create vss [opamp_t $y -1.2 -$edge $edge] outp [opamp_t $y 0 -35.2 11.8] \
            outn [opamp_t $y 1.2 -11.8 35.2] nbias [opamp_t $y 2.45 -30.4 11.8]]
    via via1 -$edge [expr {$y - 1.2}]
    via via1 $edge [expr {$y - 1.2}]
    foreach {net dy} {outp 0 outn 1.2 nbias 2.45} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Put the PMOS block in one well with its ring
    rect nwell -27.15 [expr {$pmos_bottom - 0.85}] 27.15 [expr {$pmos_top + 0.85}]
    opamp_ring n -26.3 $pmos_bottom 26.3 $pmos_top

    # Draw the second stage M3/M4
    set y $output
    lassign [opamp_unit_row ABBAABBAABBAABBA 1 outp outn d1p d1n vdd] strips gates
    opamp_mos_row M34 pfet_01v8 7 1 0 $y $strips $gates \
        [dict create vdd [opamp_t $y -2.0 -$edge $edge] outp [opamp_t $y 0 -35.2 22.1] \
            outn [opamp_t $y 2.0 -22.1 35.2] d1p [opamp_t $y 3.87 -34.4 22.1] d1n [opamp_t $y 4.47 -22.1 34.4]]
    via via1 -$edge [expr {$y - 2.0}]
    via via1 $edge [expr {$y - 2.0}]
    foreach {net dy} {outp 0 outn 2.0 d1p 3.87 d1n 4.47} {
        opamp_drop reach [dict get $trunk $net] [expr {$y + $dy}]
    }

    # Draw the fixed loads MLF1/MLF2
    set y $load
    lassign [opamp_unit_row ABBA 1 d1p d1n rd rd vdd] strips gates
    opamp_mos_row MLF pfet_01v8_lvt 3.6 4 0 $y $strips $gates \
        [dict create vdd [opamp_t $y -1.2 -$edge $edge] d1p [opamp_t $y 0 -34.4 21.7] \
            d1n [opamp_t $y 1.2 -21.7 34.4] rd [opamp_t $y 2.17 -21.7 30.4]]
    via via1 -$edge [expr {$y - 1.2}]
    via via1 $edge [expr {$y - 1.2}]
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
    rect metal3 -0.8 33.55 0.8 85.55
    foreach y {46.25 72.85} {
        rect metal4 -1.5 [expr {$y - 12.0}] 1.5 [expr {$y + 12.0}]
    }
    foreach {x y} [list 0 55.125 -$edge 55.125 $edge 55.125 -$edge 34.5 $edge 34.5] {
        stack $x $y 1 3
    }

    # Place CC1/CC2 outside the trunks, bottom plates on the outputs
    set miller [expr {$top - 39.6}]
    opamp_mim CC1 18 18 4 -46.63 $miller h
    opamp_mim CC2 18 18 4 46.63 $miller
    foreach dy {-29.4 -9.8 9.8 29.4} {
        set y [expr {$miller + $dy}]
        rect metal3 -36.9 [expr {$y - 1}] -35.0 [expr {$y + 1}]
        rect metal3 35.0 [expr {$y - 1}] 36.9 [expr {$y + 1}]
        dict lappend reach [dict get $trunk outp] $y
        dict lappend reach [dict get $trunk outn] $y
    }

    # Place CS1/CS2 and RZ1/RZ2 below them
    foreach side {-1 1} name {1 2} net {outp outn} zero_net {d1p d1n} {
        set orient [expr {$side < 0 ? "h" : "0"}]
        opamp_mim CS$name 12 12 1 [expr {$side * 43.63}] 22.1 $orient
        rect metal4 [expr {$side * 37.5}] 21.1 [expr {$side * 35.0}] 23.1
        via via3 [dict get $trunk $net] 22.1
        dict lappend reach [dict get $trunk $net] 22.1
        rect metal3 [expr {$side * 39.0}] 13.3 [expr {$side * 41.0}] 15.9
        via via2 [expr {$side * 40.0}] 13.5

        set rz [opamp_res_array RZ$name res_high_po_0p69 4 3 [expr {$side * 53.5}] 22.0]
        set x [lindex $rz 1]
        set stub [expr {$side * 45.9}]
        rect metal4 [expr {$stub - 0.26}] 29.7 [expr {$stub + 0.26}] [expr {$miller - 38.6}]
        stack $stub 29.9 2 4
        opamp_track $stub $x 29.9
        opamp_res_stub $x 22.0 4 1 29.9
        opamp_res_stub $x 22.0 4 -1 12.5
        opamp_track $x [dict get $trunk $zero_net] 12.5
        opamp_drop reach [dict get $trunk $zero_net] 12.5
        foreach dummy [list [lindex $rz 0] [lindex $rz 2]] {
            rect metal1 [expr {$dummy - 0.295}] 1.0 [expr {$dummy + 0.295}] 26.0
        }
    }
    opamp_track -40.0 40.0 13.5
    opamp_drop reach [dict get $trunk mid] 13.5

    # Draw the supply straps along the bottom and top edges
    opamp_tap p -56.5 0.55 56.5 1.0
    foreach {y1 y2} [list 0 2.0 [expr {$top - 2.0}] $top] {
        rect metal1 -56.5 $y1 56.5 $y2
        rect metal2 -56.5 $y1 56.5 $y2
        rect via1 -56.2 [expr {$y1 + 0.3}] 56.2 [expr {$y2 - 0.3}]
    }
    rect metal1 -26.75 1.5 26.75 2.7
    rect metal1 -26.75 [expr {$pmos_top + 0.2}] 26.75 [expr {$top - 1.6}]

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
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    foreach net {outp inp vcm outn inn cmc cmo} {
        set x [dict get $trunk $net]
        pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
    pin ibias metal3 -19.2 [expr {$top - 1.0}] -18.8 $top
    pin vdd metal2 -56.5 [expr {$top - 2.0}] 56.5 $top
    pin vss metal2 -56.5 0 56.5 2.0
    select clear
}

# Series-parallel resistor bank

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
        set info [mos_device $switch_device {*}$size]
        lappend slices [dict create name c$i info $info row 0 trim trim_coarse\[$i\] \
            drain $drain source $source]
    }
    foreach i {0 1 2 3 4} size $fine_switches {
        set info [mos_device $switch_device {*}$size]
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
    # layer of two banks side by side stays 0.7 um apart.
    set ring_gap 0.45
    set margin 0.6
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
    set array_cell [generate array_proto sky130_fd_pr__res_high_po_0p69 $p]
    load $array_cell
    set heads [probe xpolycontact]
    set ring [probe psubdiffcont]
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
    set row_base [list [on_grid $base]]
    set row_top {0 0}
    foreach row {0 1} {
        foreach s $slices {
            if {[dict get $s row] != $row} continue
            set info [dict get $s info]
            lset row_top $row [expr {max([lindex $row_top $row], \
                [lindex $row_base $row] + 2 * [dict get $info edge_y])}]
        }
        if {$row == 0} {lappend row_base [on_grid [expr {[lindex $row_top 0] + $ring_gap}]]}
    }
    set index 0
    foreach s $slices {
        set info [dict get $s info]
        dict set s cy [on_grid [expr {[lindex $row_base [dict get $s row]] + [dict get $info edge_y]}]]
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

    # Switch centres, left to right in each row, with their metal3 lines 0.7 um apart
    set switch_x {c0 6.24 c1 17.8 c2 30.94 f0 21.405 f1 25.975 f2 29.24 f3 33.295 f4 38.93}
    set index 0
    foreach s $slices {
        dict set s cx [dict get $switch_x [dict get $s name]]
        lset slices $index $s
        incr index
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

    set array_cx [on_grid [expr {$width / 2.0 - ([lindex $array_um 0] + [lindex $array_um 2]) / 2.0}]]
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

    # Each tap comes down on a link of its net: n1 and n2 on the sources of c0 and
    # c1, x on the drain of f0. The y node at the top of the last branch comes down
    # at a free x between the lines of f4.
    array set tap_x {n1 10.98 n2 22.54 x 21.01}
    set y_top_x 40.57
    lappend pins [list y $y_top_x above]
    lappend pins [list b 0 edge]
    lappend pins [list a $width edge]

    # Channel tracks from the bottom, each net's track running over its pins. a and b
    # take different tracks, so that two banks side by side do not join them.
    array set track {b 0 y 0 n1 1 x 1 p4 1 p0 2 p1 2 p3 2 a 2 n2 3 p2 3}
    set tracks 4
    foreach net [array names track] {
        set lo 1e9
        set hi -1e9
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {
                set lo [expr {min($lo, [lindex $pin 1])}]
                set hi [expr {max($hi, [lindex $pin 1])}]
            }
        }
        set track_lo($net) $lo
        set track_hi($net) $hi
    }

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
    set channel_y0 [on_grid $channel_y0]
    set last_track [expr {$channel_y0 + 0.6 * ($tracks - 1)}]
    set array_y [expr {max([lindex $row_top 1] + 0.45 - [lindex $ring 1], \
        $last_track + 0.3 - [lindex $head_rel $o])}]
    set array_y [on_grid $array_y]
    foreach net [array names track] {
        set track_y($net) [on_grid [expr {$channel_y0 + 0.6 * $track($net)}]]
    }

    set head_y {}
    foreach v $head_rel {lappend head_y [expr {$array_y + $v}]}
    set ring_top [expr {$array_y + [lindex $ring 3] - 0.085}]
    set ring_left [expr {$array_cx + [lindex $ring 0] + 0.085}]
    set ring_right [expr {$array_cx + [lindex $ring 2] - 0.085}]
    set height [expr {ceil(($array_y + [lindex $array_um 3] + 0.3) * 100.0) / 100.0}]

    # Place the array
    place $array_cell rarray $array_cx $array_y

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
            rect m1 $x0 [expr {$yc - $hh}] $x1 [expr {$yc + $hh}]
        }
    }

    # Short the dummy rows onto the heads of the active units
    if {$dummy_rows} {
        for {set col 1} {$col < $cols - 1} {incr col} {
            set x [lindex $colx $col]
            rect m1 [expr {$x - 0.295}] [lindex $head_y 0] [expr {$x + 0.295}] [lindex $head_y 1]
            rect m1 [expr {$x - 0.295}] [lindex $head_y [expr {$m - 1}]] \
                [expr {$x + 0.295}] [lindex $head_y $m]
        }
    }

    # Fill units shorted to their node: y below the parallel part, a below the fixed part
    foreach col {2 34} {
        set x [lindex $colx $col]
        rect m1 [expr {$x - 0.295}] [lindex $head_y $o] [expr {$x + 0.295}] \
            [lindex $head_y [expr {$o + 1}]]
    }

    # Join y at the ends of the parallel part and of the largest branch
    set yc [lindex $head_y $o]
    set hh [expr {[lindex $head_h $o] - 0.1}]
    rect m1 [expr {[lindex $colx 2] - 0.295}] [expr {$yc - $hh}] \
        [expr {[lindex $colx 3] + 0.295}] [expr {$yc + $hh}]

    # Dummy columns: every head shorted and tied to the guard ring
    foreach {col ring_x} [list 0 $ring_left [expr {$cols - 1}] $ring_right] {
        set x [lindex $colx $col]
        rect m1 [expr {$x - 0.295}] [expr {[lindex $head_y 0] - 0.85}] \
            [expr {$x + 0.295}] [expr {[lindex $head_y $m] + 0.85}]
        foreach j [list 0 [expr {$m / 2}] $m] {
            set yc [lindex $head_y $j]
            rect m1 [expr {min($x, $ring_x)}] [expr {$yc - 0.15}] [expr {max($x, $ring_x)}] [expr {$yc + 0.15}]
            via mcon $ring_x $yc v
        }
    }

    # Taps n1, n2 and x, along metal2 to the nearest link of their net
    foreach {net col j dy} $taps {
        set x [lindex $colx $col]
        set y [expr {[lindex $head_y [expr {$o + $j}]] + $dy}]
        set target $tap_x($net)
        via via1 $x $y h
        line m2 0.3 $x $y $target $y 1
        via via2 $target $y h
        line m3 0.3 $target $y $target $track_y($net) 1
    }

    # The y node at the top of the last branch
    set xj [expr {([lindex $colx 33] + [lindex $colx 34]) / 2.0}]
    set yj [lindex $head_y [expr {$o + $rows}]]
    via via1 $xj $yj h
    line m2 0.3 $xj $yj $y_top_x $yj 1
    via via2 $y_top_x $yj h
    line m3 0.3 $y_top_x $yj $y_top_x $track_y(y) 1
    via via2 $y_top_x $track_y(y) h

    # Drops from the bottom heads to the channel tracks
    foreach {net col} $drops {
        set x [lindex $colx $col]
        line m1 0.3 $x [lindex $head_y $o] $x $track_y($net) 1
        via via1 $x $track_y($net) h
    }

    # Channel tracks
    foreach net [array names track] {
        rect m2 [expr {max(0, $track_lo($net) - 0.3)}] [expr {$track_y($net) - 0.15}] \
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
        place [dict get $info cell] [dict get $s name] $cx $cy

        # Straps: source above the centre, drain below
        set d [dict get $s strap]
        set lift [dict get $s lift]
        set riser [expr {$lift > 0 ? $cy : {}}]
        mos_strap $info $cx [expr {$cy + $lift + $d}] 0 $xs $riser
        mos_strap $info $cx [expr {$cy + $lift - $d}] 1 $xd $riser
        via via2 $xs [expr {$cy + $lift + $d}] v
        via via2 $xd [expr {$cy + $lift - $d}] v
        line m3 0.3 $xs [expr {$cy + $d}] $xs $track_y($source) 1
        via via2 $xs $track_y($source) v
        line m3 0.3 $xd [expr {$cy - $d}] $xd $track_y($drain) 1
        via via2 $xd $track_y($drain) v

        # Gate bars, fed by the trim line from the bus
        set yb [mos_gate_bars $info $cx $cy $xt $xt left]
        via via1 $xt $yb h
        line m2 0.28 $xt $yb $xt [expr {$yb - 0.45}] 1
        via via2 $xt [expr {$yb - 0.45}] v
        set trim [dict get $s trim]
        via via2 $xt $trim_y($trim) v
        line m3 0.3 $xt $trim_y($trim) $xt [expr {$yb - 0.45}] 1

        # Guard ring onto the row's vss rail
        set rail [expr {$cy - [dict get $info ring_y]}]
        ring_contacts h $rail [expr {$cx - [dict get $info ring_x] + 0.2}] \
            [expr {$cx + [dict get $info ring_x] - 0.2}]
        lappend rails [on_grid $rail]
    }

    # vss rails under the rows, across the cell
    set rails [lsort -unique -real $rails]
    foreach rail $rails {
        rect m1 0 [expr {$rail - 0.15}] $width [expr {$rail + 0.15}]
    }

    # Top vss strap on the array guard ring
    ring_contacts h $ring_top [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}]
    rect m1 0 [expr {$ring_top - 0.15}] $width [expr {$ring_top + 0.15}]
    rect m2 0 [expr {$height - 1.0}] $width $height
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 2.0}]} {
        via via1 $x $ring_top h
    }

    # vss straps on both edges, joined to the bus, every rail and the top strap
    foreach x0 [list 0 [expr {$width - 1.0}]] {
        set xc [expr {$x0 + 0.5}]
        rect m3 $x0 0 [expr {$x0 + 1.0}] $height
        via via2 $xc 0.5 v
        via via2 $xc [expr {$height - 0.5}] v
        foreach rail $rails {
            via via1 $xc $rail h
            via via2 $xc $rail h
        }
    }

    # Ports, in the schematic's order
    pin a m2 [expr {$width - 0.6}] [expr {$track_y(a) - 0.15}] $width [expr {$track_y(a) + 0.15}]
    pin b m2 0 [expr {$track_y(b) - 0.15}] 0.6 [expr {$track_y(b) + 0.15}]
    foreach name $trim_names {
        pin $name m2 0 [expr {$trim_y($name) - 0.15}] $width [expr {$trim_y($name) + 0.15}]
    }
    pin vdd m2 0 [lindex $vdd_bus 0] $width [lindex $vdd_bus 1]
    pin vss m2 0 [lindex $vss_bus 0] $width [lindex $vss_bus 1]

    select clear
    units {*}$saved_units
    return [list $width $height]
}

# C1 array

# Generate one MIM cell and return its name and its geometry about the origin:
# bottom plate, capm, top plate and the bottom plate's metal4 strip on the right
proc mim_cell {name w l} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    set cell [generate $name sky130_fd_pr__cap_mim_m3_1 $p bb]
    set plate_hx [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set plate_hy [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    set capm_x0 [expr {-$plate_hx + 0.2}]
    set capm_x1 [expr {$capm_x0 + $w}]
    set capm_hy [expr {$plate_hy - 0.2}]
    return [dict create cell $cell plate_hx $plate_hx plate_hy $plate_hy \
        capm_x0 $capm_x0 capm_x1 $capm_x1 capm_hy $capm_hy \
        top_x0 [expr {$capm_x0 + 0.195}] top_x1 [expr {$capm_x1 - 0.195}] \
        top_hy [expr {$capm_hy - 0.195}] strip_x0 [expr {$plate_hx - 0.5}]]
}

# Place a MIM cell at (x, y); with short set, tie its top plate to its bottom plate
proc mim_place {mim name x y {short 0}} {
    place [dict get $mim cell] $name $x $y
    if {$short} {
        dict with mim {
            rect metal4 [expr {$x + $top_x1 - 1.0}] [expr {$y - $top_hy}] \
                [expr {$x + $strip_x0 + 0.2}] [expr {$y + $top_hy}]
        }
    }
}

# Draw the cell c1array: both C1 capacitors, both Bessel sub-arrays and their switches
proc draw_c1array {} {
    global unit

    # Core rows 1 to 4 hold C1 in the column order below, A on vgn and B on vgp.
    # Rows 0 and 5 hold the sub-arrays, P (on vgn through its switch) in the A
    # columns and N in the B columns. The order is antisymmetric, so all four
    # centroids fall on the array centre.
    set pattern {A B B A B A A B}
    set rows 6
    set pitch_x 23.4
    set pitch_y 20.92
    set spine_w 0.9
    set bus_w 2.0
    # Magic's capm.11 keeps unrelated metal3 1.34 um from a MiM cap
    set clear 1.44
    set x0 44.0
    set y0 18.82

    # Start from an empty cell, as a copy on disk may be loaded
    load c1array
    select top cell
    select area
    delete
    set saved_units [units]
    units internal

    set core [mim_cell c1_proto $unit(c1) $unit(c1)]
    set sub [mim_cell bessel_proto $unit(bessel) $unit(bessel)]
    set across [mim_cell ring_across $unit(c1) $unit(ring)]
    set along [mim_cell ring_along $unit(ring) $unit(c1)]
    set cols [llength $pattern]
    set last [expr {$cols - 1}]
    set xs {}
    for {set k 0} {$k < $cols} {incr k} {lappend xs [expr {$x0 + $k * $pitch_x}]}
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {lappend ys [expr {$y0 + $r * $pitch_y}]}
    set y_low [lindex $ys 0]
    set y_high [lindex $ys end]
    set x_right [lindex $xs end]

    # Ring offsets: the ring's capm keeps the core pitch's gaps to the outer units
    set ring_dy [expr {[dict get $core capm_hy] + 0.84 + [dict get $across capm_hy]}]
    set gap_x [expr {$pitch_x - $unit(c1)}]
    set ring_left [expr {$x0 + [dict get $core capm_x0] - $gap_x - [dict get $along capm_x1]}]
    set ring_right [expr {$x_right + [dict get $core capm_x1] + $gap_x - [dict get $along capm_x0]}]
    set cell_w [expr {$ring_right + [dict get $along plate_hx]}]

    # Place the units
    for {set k 0} {$k < $cols} {incr k} {
        set x [lindex $xs $k]
        set cap [lindex $pattern $k]
        set half [expr {$cap eq "A" ? "P" : "N"}]
        for {set r 0} {$r < $rows} {incr r} {
            set y [lindex $ys $r]
            if {$r == 0 || $r == $rows - 1} {
                mim_place $sub s${half}_${k}_$r $x $y
            } else {
                mim_place $core c${cap}_${k}_$r $x $y
            }
        }
        mim_place $across dummy_${k}_low $x [expr {$y_low - $ring_dy}] 1
        mim_place $across dummy_${k}_high $x [expr {$y_high + $ring_dy}] 1
    }
    for {set r 0} {$r < $rows} {incr r} {
        mim_place $along dummy_left_$r $ring_left [lindex $ys $r] 1
        mim_place $along dummy_right_$r $ring_right [lindex $ys $r] 1
    }

    # Buses: top plates above the array on metal3, bottom plates below it on
    # metal4 (bn under bp). ta runs above tb over the left half and below it over
    # the right half, so that each has one half outside and two spines crossing
    # the other.
    set tb_y0 [expr {$y_high + $ring_dy + [dict get $across capm_hy] + $clear}]
    set tb_y1 [expr {$tb_y0 + $bus_w}]
    set ta_y0 [expr {$tb_y1 + 0.5}]
    set ta_y1 [expr {$ta_y0 + $bus_w}]
    set bn_y0 0.0
    set bn_y1 $bus_w
    set bp_y0 [expr {$bn_y1 + 0.5}]
    set bp_y1 [expr {$bp_y0 + $bus_w}]

    # Join each column's bottom plates into one metal3 strip down past both buses,
    # so that each side's strips cross the other's bus equally
    set strip_top [expr {$y_high + $ring_dy + [dict get $across plate_hy]}]
    set hx [dict get $core plate_hx]
    for {set k 0} {$k < $cols} {incr k} {
        set x [lindex $xs $k]
        if {[lindex $pattern $k] eq "A"} {
            set low $bp_y0
            set high $bp_y1
        } else {
            set low $bn_y0
            set high $bn_y1
        }
        rect metal3 [expr {$x - $hx}] $bn_y0 [expr {$x + $hx}] $strip_top
        rect metal4 [expr {$x - $hx}] $low [expr {$x + $hx}] $high
        rect via3 [expr {$x - $hx + 0.3}] [expr {$low + 0.3}] [expr {$x + $hx - 0.3}] [expr {$high - 0.3}]
    }

    # Tie the side rings down to the bottom-plate buses, the left one to bn and the
    # right one to bp. Every spine then has a strip of the other side's plate beside
    # it as often on one side as on the other.
    set ahx [dict get $along plate_hx]
    foreach x [list $ring_left $ring_right] low [list $bn_y0 $bp_y0] high [list $bn_y1 $bp_y1] {
        rect metal3 [expr {$x - $ahx}] $bn_y0 [expr {$x + $ahx}] [expr {$y_high + [dict get $along plate_hy]}]
        rect metal4 [expr {$x - $ahx}] $low [expr {$x + $ahx}] $high
        rect via3 [expr {$x - $ahx + 0.3}] [expr {$low + 0.3}] [expr {$x + $ahx - 0.3}] [expr {$high - 0.3}]
    }

    # Top plates of C1: a metal4 spine left of every column, up to its bus
    set top_x0 [dict get $core top_x0]
    set top_hy [dict get $core top_hy]
    for {set k 0} {$k < $cols} {incr k} {
        set x [lindex $xs $k]
        set spine_x1 [expr {$x + $top_x0 - 0.45}]
        set spine_x0 [expr {$spine_x1 - $spine_w}]
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [lindex $ys $r]
            rect metal4 $spine_x0 [expr {$y - $top_hy}] [expr {$x + $top_x0 + 0.5}] [expr {$y + $top_hy}]
        }
        if {([lindex $pattern $k] eq "A") == ($k < $cols / 2)} {
            set low $ta_y0
            set high $ta_y1
        } else {
            set low $tb_y0
            set high $tb_y1
        }
        rect metal4 $spine_x0 [expr {[lindex $ys 1] - $top_hy}] $spine_x1 $high
        rect via3 [expr {$spine_x0 + 0.1}] [expr {$low + 0.1}] [expr {$spine_x1 - 0.1}] [expr {$high - 0.1}]
    }

    # Top plates of the sub-arrays: metal5 bars along rows 0 and 5, P nearer the
    # core, joined on the left by two nested verticals, P inside
    set sp_x [expr {$ring_left - 3.15}]
    set sn_x [expr {$sp_x - 3.7}]
    set bar_end [expr {$x_right + 9.0}]
    set bars [list P [expr {$y_low + 4.0}] P [expr {$y_high - 4.0}] N [expr {$y_low - 4.0}] N [expr {$y_high + 4.0}]]
    foreach {half y} $bars {
        set x [expr {$half eq "P" ? $sp_x : $sn_x}]
        rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] $bar_end [expr {$y + 1.0}]
    }
    rect metal5 [expr {$sp_x - 1.0}] [expr {$y_low + 3.0}] [expr {$sp_x + 1.0}] [expr {$y_high - 3.0}]
    rect metal5 [expr {$sn_x - 1.0}] [expr {$y_low - 5.0}] [expr {$sn_x + 1.0}] [expr {$y_high + 5.0}]
    set centre [expr {([dict get $sub capm_x0] + [dict get $sub capm_x1]) / 2.0}]
    for {set k 0} {$k < $cols} {incr k} {
        set half [expr {[lindex $pattern $k] eq "A" ? "P" : "N"}]
        foreach {bar_half y} $bars {
            if {$bar_half ne $half} continue
            foreach dx {-6.0 0.0 6.0} {
                via via4 [expr {[lindex $xs $k] + $centre + $dx}] $y
            }
        }
    }

    # Mode devices in the column left of the array
    # Vertical lines: vss and vdd on metal3, bessel and legendre on metal2
    set x_vss 0.5
    set x_vdd 2.0
    set x_bessel 3.15
    set x_legendre 3.95
    set device sky130_fd_pr__nfet_03v3_nvt
    set switch [mos_device $device 5 0.5 8]
    set hold [mos_device $device 1 0.5 2]
    set pull [mos_device sky130_fd_pr__pfet_01v8 0.42 1 1]
    set ninv [mos_device sky130_fd_pr__nfet_01v8 1 0.15 1]
    set pinv [mos_device sky130_fd_pr__pfet_01v8 2 0.15 1]

    # Mode T of each side, P then N, XMs1 above XMs2
    # Both are strapped alike, even stripes above the centre and odd ones below, so
    # XMs1 has vg above and mid below, and XMs2 mid above and the top plate below.
    set sw_y [expr {$y_high + 4.5}]
    set sw2_y [expr {$sw_y - 11.92}]
    set xp 8.8
    set xn [expr {$xp + 2 * [dict get $switch edge_x] + 0.75}]
    set d 1.25
    foreach y [list $sw_y $sw2_y] inst {XMs1 XMs2} {
        foreach x [list $xp $xn] side {p n} {
            place [dict get $switch cell] $inst$side $x $y
            mos_strap $switch $x [expr {$y + $d}] 0 [mos_stripe $switch $x 0]
            mos_strap $switch $x [expr {$y - $d}] 1 [mos_stripe $switch $x 7]
            ring_contacts h [expr {$y - [dict get $switch ring_y]}] \
                [expr {$x - [dict get $switch ring_x] + 0.2}] [expr {$x + [dict get $switch ring_x] - 0.2}]
        }
        set bar_y [mos_gate_bars $switch $xp $y $x_bessel $xn left]
        mos_gate_bars $switch $xn $y $xp $xn left
        via via1 $x_bessel $bar_y
        set rail [expr {$y - [dict get $switch ring_y]}]
        rect metal1 $x_vss [expr {$rail - 0.15}] [expr {$xn + [dict get $switch ring_x]}] [expr {$rail + 0.15}]
        stack $x_vss $rail 1 3
    }

    # Join mid on metal3 at each device's centre
    foreach x [list $xp $xn] {
        via via2 $x [expr {$sw_y - $d}]
        via via2 $x [expr {$sw2_y + $d}]
        line metal3 0.4 $x [expr {$sw2_y + $d}] $x [expr {$sw_y - $d}]
    }

    # XMs1's vg stripes up to ta (P) and tb (N); tb stops short of the P riser
    set rise_p [mos_stripe $switch $xp 0]
    set rise_n [mos_stripe $switch $xn 0]
    foreach {x top} [list $rise_p $ta_y1 $rise_n $tb_y1] {
        via via2 $x [expr {$sw_y + $d}]
        line metal3 0.5 $x [expr {$sw_y + $d}] $x $top
    }
    # Swap ta and tb between the halves, tb over ta on metal4
    set step [expr {[lindex $xs 3] + 5.8}]
    pin ta metal3 [expr {$rise_p - 0.5}] $ta_y0 [expr {$step + 0.5}] $ta_y1
    rect metal3 [expr {$step - 0.5}] $tb_y0 [expr {$step + 0.5}] $ta_y1
    rect metal3 [expr {$step - 0.5}] $tb_y0 $x_right $tb_y1
    rect metal3 [expr {$rise_n - 0.5}] $tb_y0 [expr {$step - 2.0}] $tb_y1
    pin tb metal3 [expr {$step + 2.0}] $ta_y0 $x_right $ta_y1
    rect metal4 [expr {$step - 3.0}] $tb_y0 [expr {$step + 3.0}] $ta_y1
    rect via3 [expr {$step - 2.9}] [expr {$tb_y0 + 0.1}] [expr {$step - 2.1}] [expr {$tb_y1 - 0.1}]
    rect via3 [expr {$step + 2.1}] [expr {$ta_y0 + 0.1}] [expr {$step + 2.9}] [expr {$ta_y1 - 0.1}]

    # XMs2's top-plate stripes onto the sub-array verticals through metal4
    # P's line first drops below the pair, so that it runs under no N device.
    set src_p [mos_stripe $switch $xp 7]
    set src_n [mos_stripe $switch $xn 7]
    set src_y [expr {$sw2_y - $d}]
    set yp [expr {$sw2_y - 4.4}]
    stack $src_p $src_y 2 4
    line metal4 1.2 $src_p [expr {$src_y + 0.6}] $src_p [expr {$yp - 0.6}]
    line metal4 1.2 [expr {$src_p - 0.6}] $yp [expr {$sp_x + 0.6}] $yp
    via via4 $sp_x $yp
    stack $src_n $src_y 2 4
    line metal4 1.2 [expr {$src_n - 0.6}] $src_y [expr {$sn_x + 0.6}] $src_y
    via via4 $sn_x $src_y

    # Pull-ups, each in the n-well of its own n-tap ring on vdd
    # The mode pair sits between XMs1 and XMs2 on bessel, the hold pair above the hold
    # T on legendre. Each drain (stripe 1) lies under its side's link, and each source
    # rises to the ring's rail.
    set hold_y [expr {$y_low + 9.0}]
    set hp 9.0
    set hn 14.0
    set su_y [expr {$sw_y - 5.92}]
    set hu_y [expr {$hold_y + 4.0}]
    set pull_c [expr {[dict get $pull metal_top] - [dict get $pull w] / 2.0}]
    set pull_dx [expr {[dict get $pull first] + [dict get $pull pitch]}]
    foreach {row y x_p x_n gate top} [list su $su_y $xp $xn $x_bessel 3 hu $hu_y $hp $hn $x_legendre 2] {
        set ux_p [expr {$x_p - $pull_dx}]
        set ux_n [expr {$x_n - $pull_dx}]
        set rail [expr {$y + [dict get $pull ring_y]}]
        foreach x [list $x_p $x_n] ux [list $ux_p $ux_n] side {p n} {
            place [dict get $pull cell] XM$row$side $ux $y
            rect nwell [expr {$ux - [dict get $pull edge_x] - 0.2}] [expr {$y - [dict get $pull edge_y] - 0.2}] \
                [expr {$ux + [dict get $pull edge_x] + 0.2}] [expr {$y + [dict get $pull edge_y] + 0.2}]
            stack $x [expr {$y + $pull_c}] 1 $top
            set source [mos_stripe $pull $ux 0]
            line metal1 0.26 $source [expr {$y + $pull_c}] $source $rail
            ring_contacts h $rail [expr {$ux - [dict get $pull ring_x] + 0.2}] [expr {$ux + [dict get $pull ring_x] - 0.2}]
        }
        set bar_y [mos_gate_bars $pull $ux_p $y $gate $ux_n left]
        mos_gate_bars $pull $ux_n $y $ux_p $ux_n left
        via via1 $gate $bar_y
        rect metal1 $x_vdd [expr {$rail - 0.15}] [expr {$ux_n + [dict get $pull ring_x]}] [expr {$rail + 0.15}]
        stack $x_vdd $rail 1 3
    }

    # Mode inverter, PMOS above NMOS: bessel in, legendre out
    set inv_x 8.0
    set py [expr {$y_high - 18.0}]
    set ny [expr {$y_high - 23.0}]
    set pd [expr {[dict get $pinv w] / 4.0}]
    set nd [expr {max(0.25, [dict get $ninv w] / 4.0)}]
    set tie_x [expr {$inv_x + 1.0}]
    place [dict get $pinv cell] XMip $inv_x $py
    place [dict get $ninv cell] XMin $inv_x $ny
    rect nwell [expr {$inv_x - [dict get $pinv edge_x] - 0.2}] [expr {$py - [dict get $pinv edge_y] - 0.2}] \
        [expr {$inv_x + [dict get $pinv edge_x] + 0.2}] [expr {$py + [dict get $pinv edge_y] + 0.2}]
    foreach {info y d} [list $pinv $py $pd $ninv $ny $nd] {
        mos_strap $info $inv_x [expr {$y + $d}] 0 $x_legendre
        mos_strap $info $inv_x [expr {$y - $d}] 1 $tie_x
        set bar_y [mos_gate_bars $info $inv_x $y $x_bessel $inv_x left]
        via via1 $x_bessel $bar_y
    }
    via via2 $tie_x [expr {$py - $pd}]
    line metal3 0.4 $x_vdd [expr {$py - $pd}] $tie_x [expr {$py - $pd}]
    set prail [expr {$py + [dict get $pinv ring_y]}]
    ring_contacts h $prail [expr {$inv_x - [dict get $pinv ring_x] + 0.2}] [expr {$inv_x + [dict get $pinv ring_x] - 0.2}]
    rect metal1 $x_vdd [expr {$prail - 0.15}] [expr {$inv_x + [dict get $pinv ring_x]}] [expr {$prail + 0.15}]
    stack $x_vdd $prail 1 3

    # Drop the NMOS source onto its ring's rail on metal2
    # vdd runs down past the inverter on metal3, so the source can't reach vss there.
    set nrail [expr {$ny - [dict get $ninv ring_y]}]
    ring_contacts h $nrail [expr {$inv_x - [dict get $ninv ring_x] + 0.2}] [expr {$inv_x + [dict get $ninv ring_x] - 0.2}]
    rect metal1 $x_vss [expr {$nrail - 0.15}] [expr {$tie_x + 0.16}] [expr {$nrail + 0.15}]
    line metal2 0.3 $tie_x [expr {$ny - $nd}] $tie_x $nrail
    via via1 $tie_x $nrail
    stack $x_vss $nrail 1 3

    # Hold T of each side, XMh1 and XMh2 as the two fingers of one device
    # Stripe 0 is on the plate bus, stripe 1 is hmid up to the pull-up's drain, and
    # stripe 2 is on the sub-array.
    set strap_y [expr {$hold_y + [dict get $hold metal_top] - [dict get $hold w] / 2.0}]
    foreach {x side plate_y sub_y sub_x} [list $hp p $bp_y1 [expr {$y_low + 4.0}] $sp_x \
            $hn n $bn_y1 [expr {$y_low - 4.0}] $sn_x] {
        place [dict get $hold cell] XMh$side $x $hold_y
        set plate_x [mos_stripe $hold $x 0]
        set link_x [mos_stripe $hold $x 2]
        stack $plate_x $strap_y 1 3
        line metal3 0.4 $plate_x [expr {$plate_y - 1.0}] $plate_x $strap_y
        stack $plate_x [expr {$plate_y - 1.0}] 3 4
        stack $link_x $strap_y 1 3
        line metal3 0.4 $link_x $sub_y $link_x $strap_y
        stack $link_x $sub_y 3 4
        line metal4 1.2 [expr {$link_x - 0.6}] $sub_y [expr {$sub_x + 0.6}] $sub_y
        via via4 $sub_x $sub_y
        via via1 $x $strap_y
        line metal2 0.3 $x $strap_y $x [expr {$hu_y + $pull_c}]
        ring_contacts h [expr {$hold_y - [dict get $hold ring_y]}] \
            [expr {$x - [dict get $hold ring_x] + 0.2}] [expr {$x + [dict get $hold ring_x] - 0.2}]
    }
    set hold_bar [mos_gate_bars $hold $hp $hold_y $x_legendre $hn left]
    mos_gate_bars $hold $hn $hold_y $hp $hn left
    via via1 $x_legendre $hold_bar
    set hrail [expr {$hold_y - [dict get $hold ring_y]}]
    rect metal1 $x_vss [expr {$hrail - 0.15}] [expr {$hn + [dict get $hold ring_x]}] [expr {$hrail + 0.15}]
    stack $x_vss $hrail 1 3

    # Bottom-plate buses, from the holds to the right edge
    pin bp metal4 [expr {$hp - 1.0}] $bp_y0 $cell_w $bp_y1
    pin bn metal4 [expr {$hn - 1.0}] $bn_y0 $cell_w $bn_y1

    # Vertical lines and their ports at the top edge
    line metal3 1.0 $x_vss [expr {$hrail - 0.5}] $x_vss $ta_y1
    line metal3 1.0 $x_vdd [expr {$hu_y + [dict get $pull ring_y] - 0.5}] $x_vdd $ta_y1
    line metal2 0.3 $x_bessel [expr {$ny - 1.2}] $x_bessel $ta_y1
    line metal2 0.3 $x_legendre [expr {$hold_bar - 0.2}] $x_legendre [expr {$py + $pd + 0.2}]
    pin vss metal3 [expr {$x_vss - 0.5}] [expr {$ta_y1 - 1.0}] [expr {$x_vss + 0.5}] $ta_y1
    pin vdd metal3 [expr {$x_vdd - 0.5}] [expr {$ta_y1 - 1.0}] [expr {$x_vdd + 0.5}] $ta_y1
    pin bessel metal2 [expr {$x_bessel - 0.15}] [expr {$ta_y1 - 1.0}] [expr {$x_bessel + 0.15}] $ta_y1

    select clear
    units {*}$saved_units
    return [list $cell_w $ta_y1 [lindex $xs 3] [lindex $xs 4]]
}

# Input integrator

# Draw the cell integ_in: op-amp, eight banks, the C1 array and the phase-lead resistors
proc draw_integ_in {} {
    draw_opamp
    lassign [draw_sprb] bank_w bank_h
    lassign [draw_c1array] c1_w c1_h rise_a rise_b
    set opamp_box [cell_box opamp]
    set opamp_half [lindex $opamp_box 2]
    set opamp_h [lindex $opamp_box 3]
    set rz_l 3.37
    set parameters [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
    dict set parameters l $rz_l
    dict set parameters guard 0
    set rz_cell [generate rz_proto sky130_fd_pr__res_high_po_2p85 $parameters]
    set rz_metal_top [probe metal1 1 $rz_cell]
    set rz_metal_bottom [probe metal1 -1 $rz_cell]

    if {[cellname list exists integ_in] ne "0"} {
        cellname delete integ_in
    }
    cellname create integ_in
    load integ_in

    # Floorplan: C1 array at the origin, the op-amp upside down to its right with its
    # ports facing up, a routing channel above both, and the eight banks upside down
    # above the channel with their trim bus along the top edge
    set rz_gap 16.0
    set opamp_x [expr {$c1_w + $rz_gap + $opamp_half}]
    set opamp_top $c1_h
    set pitch 1.4
    set channel [expr {$c1_h + 1.5}]
    set tracks {outn vgp vgn outp fbp fbn inp inn oap oan cmo cmc vcm bessel}
    foreach net $tracks {
        dict set track $net [expr {$channel + 0.6 + $pitch * [lsearch $tracks $net]}]
    }
    set bank_y [expr {$channel + $pitch * [llength $tracks] + 1.5}]
    set gap 2.6
    # Banks in the order p n n p p n n p, so that both sides share one centroid.
    # The n banks are mirrored, so that each riser in a gap faces its twin's and no
    # virtual ground runs beside an output.
    set mirrored {vgp}
    set banks {
        inp1 inp vgn inn1 inn vgp inn2 inn vgp inp2 inp vgn
        ownp outp vgn ownn outn vgp fbn fbn vgp fbp fbp vgn
    }
    set bank_top [expr {$bank_y + $bank_h}]
    set row_end [expr {8 * ($bank_w + $gap) + $gap}]
    set supply_vss [expr {max($row_end, $opamp_x + $opamp_half) + 2.0}]
    set supply_vdd [expr {$supply_vss + 3.0}]
    set left -5.0
    set right [expr {$supply_vdd + 2.5}]

    # Place the blocks
    place c1array c1array 0 0
    place opamp amp $opamp_x $opamp_top 180
    set k 0
    foreach {name a b} $banks {
        set x [expr {$gap + $k * ($bank_w + $gap)}]
        if {$b in $mirrored} {
            place sprb bank_$name [expr {$x + $bank_w}] $bank_top 180
        } else {
            place sprb bank_$name $x $bank_top v
        }
        dict set bank_x $name $x
        incr k
    }
    set xp [expr {$c1_w + 4.0}]
    set xn [expr {$c1_w + 11.5}]
    set yr 12.0
    place $rz_cell rzp $xp $yr
    place $rz_cell rzn $xn $yr

    # Draw the channel tracks; the op-amp's own nets run from their trunks to the right edge
    foreach net $tracks {
        set y [dict get $track $net]
        switch $net {
            vgp - vgn {line metal2 0.6 1.0 $y [expr {$opamp_x + 34.5}] $y}
            outp - outn {line metal2 0.6 0 $y $right $y}
            fbp - fbn - inp - inn {line metal2 0.6 $left $y $row_end $y}
            bessel {line metal2 0.6 $left $y 4.0 $y}
            default {line metal2 0.6 [expr {$opamp_x - 36.0}] $y $right $y}
        }
    }

    # Run each bank's a and b down its side gap to the channel
    foreach {name a b} $banks {
        set x [dict get $bank_x $name]
        lassign [label_box sprb a] ax1 ay1 ax2 ay2
        lassign [label_box sprb b] bx1 by1 bx2 by2
        load integ_in
        set ya [expr {$bank_top - ($ay1 + $ay2) / 2.0}]
        set yb [expr {$bank_top - ($by1 + $by2) / 2.0}]
        if {$b in $mirrored} {
            set xa [expr {$x - 0.85}]
            set xb [expr {$x + $bank_w + 0.85}]
            line metal2 0.3 [expr {$xa - 0.2}] $ya [expr {$x + $bank_w - $ax1}] $ya
            line metal2 0.3 [expr {$x + $bank_w - $bx2}] $yb [expr {$xb + 0.2}] $yb
        } else {
            set xa [expr {$x + $bank_w + 0.85}]
            set xb [expr {$x - 0.85}]
            line metal2 0.3 [expr {$x + $ax1}] $ya [expr {$xa + 0.2}] $ya
            line metal2 0.3 [expr {$xb - 0.2}] $yb [expr {$x + $bx2}] $yb
        }
        via via2 $xa $ya
        via via2 $xb $yb
        line metal3 0.5 $xa [dict get $track $a] $xa $ya
        line metal3 0.5 $xb [dict get $track $b] $xb $yb
        via via2 $xa [dict get $track $a]
        via via2 $xb [dict get $track $b]
    }

    # Bridge the trim bus and the supplies across the gaps, out to the left edge
    foreach pin {vss vdd trim_coarse[2] trim_coarse[1] trim_coarse[0]
                 trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0]} {
        lassign [label_box sprb $pin] x1 y1 x2 y2
        load integ_in
        set ya [expr {$bank_top - $y2}]
        set yb [expr {$bank_top - $y1}]
        set end [expr {$pin in {vss vdd} ? $supply_vdd + 1.0 : $row_end}]
        rect metal2 $left $ya $end $yb
        pin $pin metal2 $left $ya [expr {$left + 1.0}] $yb
        dict set bus $pin [list $ya $yb]
    }

    # Join the op-amp's vss (its top strap) and vdd (its bottom strap) to the bus
    lassign [label_box opamp vss] x1 y1 x2 y2
    load integ_in
    set vss_y [expr {$opamp_top - ($y1 + $y2) / 2.0}]
    lassign [label_box opamp vdd] x1 y1 x2 y2
    load integ_in
    set vdd_y [expr {$opamp_top - ($y1 + $y2) / 2.0}]
    line metal2 2.0 [expr {$opamp_x + $opamp_half - 1.0}] $vss_y [expr {$supply_vss + 1.0}] $vss_y
    line metal2 2.0 [expr {$opamp_x + $opamp_half - 1.0}] $vdd_y [expr {$supply_vdd + 1.0}] $vdd_y
    foreach {net x y0} [list vss $supply_vss $vss_y vdd $supply_vdd $vdd_y] {
        lassign [dict get $bus $net] ya yb
        set yc [expr {($ya + $yb) / 2.0}]
        line metal4 2.0 $x [expr {$y0 - 1.0}] $x [expr {$yc + 0.4}]
        foreach y [list $y0 $yc] {
            foreach dx {-0.5 0.5} {
                stack [expr {$x + $dx}] $y 2 4
            }
        }
    }

    # Feed the mode devices from the bus down the left edge
    foreach net {vss vdd} {
        lassign [label_box c1array $net] x1 y1 x2 y2
        load integ_in
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [dict get $bus $net] ya yb
        set yc [expr {($ya + $yb) / 2.0}]
        stack $x $y 3 4
        stack $x $yc 2 4
        line metal4 0.8 $x [expr {$y - 0.3}] $x [expr {$yc + 0.3}]
    }

    # Bring the op-amp's port trunks up to their tracks
    foreach {pin net} {inp vgp inn vgn outp oap outn oan cmo cmo cmc cmc vcm vcm} {
        lassign [label_box opamp $pin] x1 y1 x2 y2
        load integ_in
        set x [expr {$opamp_x - ($x1 + $x2) / 2.0}]
        set y [dict get $track $net]
        line metal3 0.4 $x [expr {$opamp_top - 0.5}] $x [expr {$y + 0.2}]
        via via2 $x $y
    }

    # Take ibias down from the op-amp's lower edge to the cell's
    lassign [label_box opamp ibias] x1 y1 x2 y2
    load integ_in
    set x [expr {$opamp_x - ($x1 + $x2) / 2.0}]
    line metal3 0.4 $x 0 $x [expr {$opamp_top - $y1}]
    pin ibias metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0

    # C1 top plates: ta up to vgn and tb up to vgp, at mirrored places about the array centre
    foreach {pin x net} [list ta $rise_a vgn tb $rise_b vgp] {
        lassign [label_box c1array $pin] x1 y1 x2 y2
        load integ_in
        set y [expr {($y1 + $y2) / 2.0}]
        stack $x $y 3 4
        line metal4 1.0 $x [expr {$y - 0.3}] $x [expr {[dict get $track $net] + 0.3}]
        stack $x [dict get $track $net] 2 4
    }

    # Mode pin down to the array
    lassign [label_box c1array bessel] x1 y1 x2 y2
    load integ_in
    set x [expr {($x1 + $x2) / 2.0}]
    via via2 $x [expr {$y2 - 0.5}]
    line metal3 0.4 $x [expr {$y2 - 0.7}] $x [expr {[dict get $track bessel] + 0.2}]
    via via2 $x [dict get $track bessel]

    # Phase-lead resistors: bp and bn along the bottom to their lower heads
    set head_top [expr {$yr + ([lindex $rz_metal_top 1] + [lindex $rz_metal_top 3]) / 2.0}]
    set head_bottom [expr {$yr + ([lindex $rz_metal_bottom 1] + [lindex $rz_metal_bottom 3]) / 2.0}]
    foreach {pin x} [list bp $xp bn $xn] {
        lassign [label_box c1array $pin] x1 y1 x2 y2
        load integ_in
        rect metal4 $c1_w $y1 [expr {$x + 0.5}] $y2
        line metal4 1.0 $x [expr {($y1 + $y2) / 2.0}] $x $head_bottom
        stack $x $head_bottom 1 4
    }

    # The upper heads up to outp and outn on metal4
    foreach {x net} [list $xp outp $xn outn] {
        stack $x $head_top 1 4
        line metal4 1.0 $x [expr {$head_top - 0.5}] $x [expr {[dict get $track $net] + 0.3}]
        stack $x [dict get $track $net] 2 4
    }

    # Ports on the channel tracks, and names on the virtual grounds
    foreach net {inp inn fbp fbn bessel} {
        set y [dict get $track $net]
        pin $net metal2 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
    }
    foreach net {outp outn oap oan cmo cmc vcm} {
        set y [dict get $track $net]
        pin $net metal2 [expr {$right - 1.0}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    }
    foreach net {vgp vgn} {
        set y [dict get $track $net]
        name_net $net metal2 1.0 [expr {$y - 0.3}] 2.0 [expr {$y + 0.3}]
    }
    select clear
    return [list [expr {$right - $left}] $bank_top]
}

# Draw the core and write it out
draw_integ_in
writeall force
gds write ../gds/integ_in.gds
quit -noprompt
