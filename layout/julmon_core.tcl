# helpers

proc grid_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc set_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum [grid_snap $value]}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# straight wire between two points on one axis
proc draw_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        paint_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# square pads and cuts from metal level bottom up to metal level top
# inner pads can be drawn taller to meet the metal2 and metal3 minimum area
proc via_stack {x y size bottom top {inner_height 0}} {
    set half [expr {$size / 2.0}]
    for {set level $bottom} {$level <= $top} {incr level} {
        set rise $half
        if {$level > $bottom && $level < $top} {
            set rise [expr {max($half, $inner_height / 2.0)}]
        }
        paint_rect m$level [expr {$x - $half}] [expr {$y - $rise}] [expr {$x + $half}] [expr {$y + $rise}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            set cut [expr {max($half - 0.32, 0.31)}]
        } else {
            set cut [expr {$half - 0.05}]
        }
        paint_rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# TopVia2 with its TopMetal1 and TopMetal2 pads
proc top_via {x y} {
    paint_rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# one via1 on a narrow metal1 run (gate strap, ring), widened only as far as the via needs
proc strap_via {x y} {
    paint_rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    paint_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# generated device with the lower left corner of its bounding box on a point
proc place_device {name device left bottom args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    move_device $name $left $bottom
}

proc move_device {name left bottom} {
    device_box $name
    select cell $name
    move to [format %.3fum [grid_snap $left]] [format %.3fum [grid_snap $bottom]]
    select clear
}

proc align_top {name top} {
    lassign [device_box $name] left bottom - upper
    move_device $name $left [expr {$top - ($upper - $bottom)}]
}

proc device_box {name} {
    if {[instance list celldef $name] eq ""} {
        error "no device $name"
    }
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {grid_snap $value}]
}

# box of a terminal label inside a placed device
proc terminal {name label} {
    box values -1000um -1000um -1000um -1000um
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {
        error "no terminal $name/$label"
    }
    # findlabel pads a point label by one grid step
    if {$x2 - $x1 < 0.006} {set x2 $x1}
    if {$y2 - $y1 < 0.006} {set y2 $y1}
    return [lmap value [list $x1 $y1 $x2 $y2] {grid_snap $value}]
}

# largest rectangle of a layer class (allm1, allm2) under a terminal label, in top cell units
proc terminal_box {name label layer} {
    lassign [terminal $name $label] x y
    select cell $name
    edit
    set_box $x $y $x $y
    select chunk $layer
    set values [select bbox]
    select clear
    select top cell
    edit
    return [lmap value $values {grid_snap $value}]
}

# x of a diffusion column of a generated mos device, counted from 0 at the left
# the generator leaves the last column unlabelled, and names a single finger's columns D and S
proc column {name index {fingers 2}} {
    set labels [expr {$fingers == 1 ? {D S} : {D0 S1}}]
    set first [lindex [terminal $name [lindex $labels 0]] 0]
    set pitch [expr {[lindex [terminal $name [lindex $labels 1]] 0] - $first}]
    return [grid_snap [expr {$first + $index * $pitch}]]
}

proc port_label {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# magic's full rules as a list of rule and places
# loading this style also drops pSD from the rhigh devices of every later GDS, so
# layout/rhigh_layers.py puts it back with nSD and EXTBlock
proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    return [drc listall why]
}

# acc_cell

proc draw_acc_cell {} {
    # capacitor array
    # the generator's TopMetal1 joins between the top plates cross the MIM edges, which
    # magic's MIM.e check flags, so they are left out and the plates joined on TopMetal2
    set unit 28.82
    set columns 8
    set rows 4
    place_device xc cap_cmim 0 0 w $unit l $unit nx $columns ny $rows tconnect 0
    lassign [device_box xc] left bottom right top
    move_device xc [expr {-($right - $left) / 2.0}] [expr {-($top - $bottom) / 2.0}]
    lassign [device_box xc] array_left array_bottom array_right array_top
    set column_x {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend column_x [lindex [terminal xc C1_${column}_0] 0]
    }
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [lindex [terminal xc C1_0_$row] 1]
    }
    set first_column [lindex $column_x 0]
    set last_column [lindex $column_x end]

    # top plates joined on TopMetal2 up the columns and along the bottom row
    # TopVia2 pads sit 0.2 um inside the TopMetal1 of a plate, itself 0.2 um inside the MIM
    set plate_reach [expr {$unit / 2.0 - 0.2 - 1.15}]
    set column_pitch [expr {[lindex $column_x 1] - $first_column}]
    set bottom_row [lindex $row_y 0]
    set jumpers {}
    foreach x $column_x {
        foreach lower [lrange $row_y 0 end-1] upper [lrange $row_y 1 end] {
            lappend jumpers $x [expr {$lower + $plate_reach}] $x [expr {$upper - $plate_reach}]
        }
    }
    foreach x [lrange $column_x 0 end-1] {
        lappend jumpers [expr {$x + $plate_reach}] $bottom_row \
            [expr {$x + $column_pitch - $plate_reach}] $bottom_row
    }
    foreach {x1 y1 x2 y2} $jumpers {
        top_via $x1 $y1
        top_via $x2 $y2
        if {$x1 == $x2} {
            draw_wire m7 2.0 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y2 + 1.0}]
        } else {
            draw_wire m7 2.0 [expr {$x1 - 1.0}] $y1 [expr {$x2 + 1.0}] $y2
        }
    }

    # bottom plates joined above the array on Metal5, 0.66 um off the wide plates
    set bottom_bar_bottom [expr {$array_top - 0.3 + 0.66}]
    set bottom_bar_top [expr {$bottom_bar_bottom + 2.0}]
    foreach x $column_x {
        paint_rect m5 [expr {$x - 0.5}] $array_top [expr {$x + 0.5}] $bottom_bar_bottom
    }
    paint_rect m5 [expr {$first_column - 0.5}] $bottom_bar_bottom [expr {$last_column + 0.5}] $bottom_bar_top

    # switches: finger width, length, fingers, inner and outer diffusion nets, gate
    # the generator's D terminals are the outer diffusions and take the source net,
    # so vc only sees the inner ones
    set devices {
        xm0p  sg13_hv_pmos 10 0.5 4 vc   u0   p0b
        xm0pd sg13_hv_pmos 10 0.5 2 vc   vc   p0
        xm0n  sg13_hv_nmos 4  0.6 2 vc   u0   p0
        xm0nd sg13_hv_nmos 4  0.6 1 vc   vc   p0b
        xm1d  sg13_hv_nmos 16 1   2 vc   vc   p1b
        xm1s  sg13_hv_nmos 16 1   2 sink sink p1b
        xm1   sg13_hv_nmos 16 1   4 vc   sink p1
        xm2   sg13_hv_nmos 16 1   4 park sink p2
        xm2s  sg13_hv_nmos 16 1   2 sink sink p2b
    }

    # one row below the array, nmos and pmos 3 um apart
    # the devices on sink stand 6 um from their neighbours, out of reach of the other gates,
    # so that p1 and p2, and p1b and p2b, couple equally to sink
    set row_height 0
    set left -30.0
    set previous ""
    foreach {name device width length fingers inner outer gate} $devices {
        if {"sink" in [list $inner $outer]} {
            set left [expr {$left + 6.0}]
        } elseif {$previous ne ""} {
            set left [expr {$left + ($device ne $previous ? 3.0 : 1.2)}]
        }
        place_device $name $device $left -400 w $width l $length nf $fingers \
            guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90
        lassign [device_box $name] x1 y1 x2 y2
        set row_height [expr {max($row_height, $y2 - $y1)}]
        set left $x2
        set previous $device
    }
    # vc bus 2 um below the array, switch row 4 um below the bus
    set vc_y [expr {$array_bottom - 2.04}]
    set row_bottom [expr {$vc_y - 5.5 - $row_height}]
    foreach {name device width length fingers inner outer gate} $devices {
        move_device $name [lindex [device_box $name] 0] $row_bottom
    }

    # wiring levels
    # buses on Metal3, risers on Metal4, gate lines on Metal2 down to the pins
    # park runs above the row like vc, so that its riser leaves SW2's gate strap and sink bar
    # alone as vc's riser leaves SW1's
    set nmos_tie [lindex [terminal xm1 B] 1]
    set bus_y(vc) $vc_y
    set bus_y(sink) [expr {$nmos_tie - 2.0}]
    set bus_y(park) [expr {$vc_y - 2.75}]
    set bus_y(u0) [expr {$nmos_tie - 6.0}]
    set jumper_y(p0) [expr {$nmos_tie - 8.0}]
    set jumper_y(p1b) [expr {$nmos_tie - 8.0}]
    set jumper_y(p0b) [expr {$nmos_tie - 9.0}]
    set cell_bottom [expr {$nmos_tie - 10.0}]
    set bus_width 1.5
    set riser_width 0.6
    set risers {}

    # diffusion bars on Metal3 over the Metal2 strips
    foreach {name device width length fingers inner outer gate} $devices {
        lassign [device_box $name] x1 y1 x2 y2
        set centre_x [expr {($x1 + $x2) / 2.0}]
        set centre_y [expr {($y1 + $y2) / 2.0}]
        set first [column $name 0 $fingers]
        set pitch [expr {[column $name 1 $fingers] - $first}]
        set last [expr {$first + $fingers * $pitch}]
        set reach [expr {0.45 * $width - 0.12}]
        set offset [grid_snap [expr {min(1.5, $fingers * $pitch / 4.0)}]]

        if {$inner eq $outer} {
            set half [expr {min(1.0, $reach)}]
            set bars [list $inner [expr {$centre_y - $half}] [expr {$centre_y + $half}] all $centre_x]
        } else {
            set height [expr {min(2.0, $reach - 0.25)}]
            set bars [list \
                $inner [expr {$centre_y + 0.25}] [expr {$centre_y + 0.25 + $height}] odd \
                    [expr {$centre_x - $offset}] \
                $outer [expr {$centre_y - 0.25 - $height}] [expr {$centre_y - 0.25}] even \
                    [expr {$centre_x + $offset}]]
        }
        foreach {net bottom top strips riser_x} $bars {
            paint_rect m3 [expr {$first - 0.3}] $bottom [expr {$last + 0.3}] $top
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                if {$strips eq "odd" && $strip % 2 == 0} continue
                if {$strips eq "even" && $strip % 2 == 1} continue
                set x [expr {$first + $strip * $pitch}]
                paint_rect via2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
            }
            lappend risers $net $riser_x [expr {($bottom + $top) / 2.0}]
        }

        # gate line from the lower gate strap, under the last finger
        set gate_x [grid_snap [expr {$first + ($fingers - 0.5) * $pitch}]]
        set gate_strap [expr {2.0 * $centre_y - [lindex [terminal $name G] 1]}]
        set gate_width [expr {$length - 0.22}]
        draw_wire m2 $gate_width $gate_x $gate_strap $gate_x $cell_bottom
        lappend gate_lines($gate) [list $gate_x $gate_width]
        if {"sink" in [list $inner $outer]} {
            lappend sink_crossings [expr {$gate_x - $gate_width / 2.0}] [expr {$gate_x + $gate_width / 2.0}]
        }

        # n-well ring to u0
        if {$device eq "sg13_hv_pmos"} {
            set tie [lindex [terminal $name B] 1]
            paint_rect m1 [expr {$first - 0.3}] [expr {$tie - 1.0}] [expr {$first + 0.3}] [expr {$tie + 0.08}]
            via_stack $first [expr {$tie - 0.6}] 0.4 1 2
            draw_wire m2 0.4 $first [expr {$tie - 0.6}] $first $bus_y(u0)
            via_stack $first $bus_y(u0) 0.4 2 3
            lappend bus_x(u0) $first
        }
    }

    # risers
    foreach {net x y} $risers {
        draw_wire m4 $riser_width $x $y $x $bus_y($net)
        via_stack $x $y $riser_width 3 4
        via_stack $x $bus_y($net) $riser_width 3 4
        lappend bus_x($net) $x
    }

    # substrate ties
    # the rail stays 0.3 um below the guard rings and meets them at their corners,
    # so the gate straps inside the rings keep their spacing to wide Metal1
    set rail_top [expr {$nmos_tie - 0.38}]
    set rail_bottom [expr {$rail_top - 0.5}]
    set rail_ends {}
    foreach {name device width length fingers inner outer gate} $devices {
        if {$device ne "sg13_hv_nmos"} continue
        lassign [device_box $name] x1 y1 x2 y2
        set ring_left [expr {$x1 + 0.34}]
        set ring_right [expr {$x2 - 0.34}]
        paint_rect m1 $ring_left $rail_bottom [expr {$ring_left + 0.3}] $nmos_tie
        paint_rect m1 [expr {$ring_right - 0.3}] $rail_bottom $ring_right $nmos_tie
        lappend rail_ends $ring_left $ring_right
    }
    set rail_left [tcl::mathfunc::min {*}$rail_ends]
    paint_rect m1 $rail_left $rail_bottom [tcl::mathfunc::max {*}$rail_ends] $rail_top

    # gate pairs joined on Metal1 below the buses
    foreach gate {p0 p0b p1b} {
        set xs [lsort -real [lmap line $gate_lines($gate) {lindex $line 0}]]
        draw_wire m1 0.4 [expr {[lindex $xs 0] - 0.2}] $jumper_y($gate) \
            [expr {[lindex $xs end] + 0.2}] $jumper_y($gate)
        foreach x $xs {
            paint_rect via1 [expr {$x - 0.1}] [expr {$jumper_y($gate) - 0.1}] \
                [expr {$x + 0.1}] [expr {$jumper_y($gate) + 0.1}]
        }
    }

    # buses
    # the sink bus runs 1.5 um past the outer steering gate lines at both ends, so that p1, p2,
    # p1b and p2b each cross it in full. Any imbalance of their coupling to sink is refilled
    # from vc at every pulse.
    foreach net {vc sink park u0} {
        set bus_left($net) [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 1.0}]
        set bus_right($net) [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 1.0}]
    }
    set bus_left(sink) [expr {min($bus_left(sink), [tcl::mathfunc::min {*}$sink_crossings] - 1.5)}]
    set bus_right(sink) [expr {max($bus_right(sink), [tcl::mathfunc::max {*}$sink_crossings] + 1.5)}]
    foreach net {vc sink park u0} {
        paint_rect m3 $bus_left($net) [expr {$bus_y($net) - $bus_width / 2.0}] \
            $bus_right($net) [expr {$bus_y($net) + $bus_width / 2.0}]
    }

    # vc up between its first two risers, and on TopMetal2 into the plate above
    set risers_x [lsort -real $bus_x(vc)]
    set stack_x [expr {([lindex $risers_x 0] + [lindex $risers_x 1]) / 2.0}]
    set plate_y [expr {$bottom_row - $plate_reach}]
    via_stack $stack_x $bus_y(vc) 2.0 3 6
    top_via $stack_x $bus_y(vc)
    top_via $stack_x $plate_y
    draw_wire m7 2.0 $stack_x [expr {$bus_y(vc) - 1.0}] $stack_x [expr {$plate_y + 1.0}]

    # ports
    foreach net {vc u0 sink park vcm p0 p0b p1 p1b p2 p2b vss} {
        switch -- $net {
            vc - u0 - sink - park {
                port_label $net m3 $bus_left($net) [expr {$bus_y($net) - $bus_width / 2.0}] \
                    [expr {$bus_left($net) + 1.0}] [expr {$bus_y($net) + $bus_width / 2.0}]
            }
            vcm {
                port_label $net m5 [expr {$first_column - 0.5}] $bottom_bar_bottom \
                    [expr {$first_column + 1.5}] $bottom_bar_top
            }
            vss {
                port_label $net m1 $rail_left $rail_bottom [expr {$rail_left + 1.0}] $rail_top
            }
            default {
                lassign [lindex $gate_lines($net) 0] x gate_width
                port_label $net m2 [expr {$x - $gate_width / 2.0}] $cell_bottom \
                    [expr {$x + $gate_width / 2.0}] [expr {$cell_bottom + 0.4}]
            }
        }
    }
}

# transducer_amp

proc draw_transducer_amp {} {
    # device boxes reach past the guard ring centre line by the n-well (pmos) or the implant (nmos, rhigh)
    set well_margin 0.77
    set implant_margin 0.46

    # input pair fingers A B B A: D0 and the unlabelled last drain are xmp1, D2 is xmp2
    place_device xpair sg13_hv_pmos -0.77 10.23 w 10 l 1 nf 4 guard 1 \
        conn_gates 0 viagate 0 viasrc 80 viadrn 80
    # without bottom gate contacts the generator sets the ring too close to the gates
    # for the thick-oxide tap rule (pSD.i1, pSD.j1), so the gate-to-ring space is raised
    set ring_clearance 0.26
    # fingers left to right: xmpt, xmpb twice, xmp7 three times
    place_device xmirror sg13_hv_pmos 9.43 10.42 w 10 l 1 nf 6 guard 1 \
        conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 80 \
        diff_gate_space $ring_clearance
    # load pair fingers A B B A: D0 and the unlabelled last drain are xmn3, D2 is xmn4
    place_device xload sg13_hv_nmos -0.46 6.54 w 1 l 2 nf 4 guard 1 \
        conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 100 \
        diff_gate_space $ring_clearance
    # second stage in a row of its own below the load, with a gate under the x2 drain of the load
    place_device xmn6 sg13_hv_nmos 0.73 0.09 w 1 l 2 nf 12 guard 1 \
        conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 100 \
        diff_gate_space $ring_clearance
    # the ring is set back so that its pSD clears the EXTBlock added over the resistor (EXTB.c)
    # R2 is level with the xmn6 drains, and the capacitor sits over the resistor beside the mirror
    place_device xrz rhigh 32.43 0.31 w 1 l 4 bar 0 res_diff_spacing 0.64 end_spacing 0.64
    place_device xcc cap_cmim 20.45 8.13 w 14 l 14

    # fixed subcell names keep the GDS reproducible and unique after merging
    foreach name {xpair xmirror xload xmn6 xrz xcc} {
        cellname rename [instance list celldef $name] transducer_amp_$name
    }

    # input pair
    lassign [terminal xpair D0] - pair_middle
    lassign [terminal xpair G0] - pair_gate_top
    # the bottom gate contacts mirror the labelled top ones about the row centre
    set pair_gate_bottom [expr {2 * $pair_middle - $pair_gate_top}]
    set pair_right [expr {[lindex [device_box xpair] 2] - $well_margin}]

    set bus_y(x1) [expr {$pair_middle - 2.6}]
    set bus_y(x2) [expr {$pair_middle - 0.6}]
    set bus_y(tail) [expr {$pair_middle + 1.9}]
    set bus_y(out) $bus_y(x1)

    # gates: xmp1 (inn) from the top row, xmp2 (inp) from the bottom row
    set port_left -1.5
    foreach {index net row} {0 inn top 1 inp bottom 2 inp bottom 3 inn top} {
        set x [lindex [terminal xpair G$index] 0]
        set y [set pair_gate_$row]
        strap_via $x $y
        set gate_end($net) $x
        set gate_y($net) $y
    }
    foreach net {inn inp} {
        draw_wire m2 0.3 $port_left $gate_y($net) [expr {$gate_end($net) + 0.15}] $gate_y($net)
    }

    # drains and sources onto the buses
    foreach {index net} {0 x1 1 tail 2 x2 3 tail 4 x1} {
        via_stack [column xpair $index] $bus_y($net) 0.3 2 3
    }
    draw_wire m3 0.4 [expr {[column xpair 0] - 0.2}] $bus_y(x1) [expr {[column xpair 4] + 0.2}] $bus_y(x1)
    draw_wire m3 0.4 [expr {[column xpair 2] - 0.3}] $bus_y(x2) [expr {[column xpair 2] + 0.9}] $bus_y(x2)

    # the well tie of the pair joins tail outside the ring
    set tail_x [expr {$pair_right + 0.5}]
    draw_wire m1 0.3 [expr {$pair_right - 0.08}] $bus_y(tail) $tail_x $bus_y(tail)
    via_stack $tail_x $bus_y(tail) 0.4 1 3

    # current mirror
    lassign [terminal xmirror G] - mirror_gate
    # xmpb diode: drain column up to the gate strap
    lassign [terminal_box xmirror D2 allm1] - - - y2
    set x [column xmirror 2]
    paint_rect m1 [expr {$x - 0.15}] [expr {$y2 - 0.1}] [expr {$x + 0.15}] [expr {$mirror_gate + 0.08}]
    # sources down to the ring
    lassign [terminal xmirror B] - mirror_ring
    foreach label {S1 S3 S5} {
        lassign [terminal_box xmirror $label allm1] x1 y1 x2
        paint_rect m1 $x1 $mirror_ring $x2 [expr {$y1 + 0.1}]
    }
    via_stack [column xmirror 0] $bus_y(tail) 0.3 2 3
    draw_wire m3 0.4 [expr {[column xpair 1] - 0.2}] $bus_y(tail) [expr {[column xmirror 0] + 0.2}] $bus_y(tail)
    foreach index {4 6} {
        via_stack [column xmirror $index] $bus_y(out) 0.3 2 3
    }
    set out_link_x [expr {[column xmirror 6] - 0.5}]
    draw_wire m3 0.4 [expr {[column xmirror 4] - 0.2}] $bus_y(out) [expr {[column xmirror 6] + 0.2}] $bus_y(out)

    # ib leaves on metal2 to the right of the gate strap
    set ib_x [expr {[column xmirror 6] - 0.8}]
    strap_via $ib_x $mirror_gate
    set ib_end [expr {[lindex [device_box xmirror] 2] + 0.4}]
    draw_wire m2 0.3 [expr {$ib_x - 0.15}] $mirror_gate $ib_end $mirror_gate

    # vdd tap on the top of the mirror ring
    set vdd_ring [expr {[lindex [device_box xmirror] 3] - $well_margin}]
    set vdd_x [column xmirror 3]
    strap_via $vdd_x $vdd_ring
    paint_rect m2 [expr {$vdd_x - 0.3}] [expr {$vdd_ring - 0.15}] [expr {$vdd_x + 0.3}] [expr {$vdd_ring + 0.15}]

    # nmos rows
    lassign [terminal xload G] - load_gate
    lassign [terminal xload B] - load_ring
    lassign [terminal xmn6 G] - mn6_gate
    lassign [terminal xmn6 B] - mn6_ring
    lassign [terminal xload D0] - load_middle
    lassign [terminal xmn6 D0] - mn6_middle

    set channel(x1) [expr {$load_gate + 1.1}]
    set channel(x2) [expr {$load_gate + 1.9}]

    # xmn3 diode: first drain column up to the gate strap
    lassign [terminal_box xload D0 allm1] - - - y2
    set x [column xload 0]
    paint_rect m1 [expr {$x - 0.15}] [expr {$y2 - 0.1}] [expr {$x + 0.15}] [expr {$load_gate + 0.08}]

    # sources down to the rings
    set sources [list xload S1 $load_ring xload S3 $load_ring]
    for {set index 1} {$index < 12} {incr index 2} {
        lappend sources xmn6 S$index $mn6_ring
    }
    foreach {name label ring} $sources {
        lassign [terminal_box $name $label allm1] x1 y1 x2
        paint_rect m1 $x1 $ring $x2 [expr {$y1 + 0.1}]
    }

    # load drains up to the channel buses
    foreach {index net} {0 x1 2 x2 4 x1} {
        set x [column xload $index]
        draw_wire m2 0.2 $x $load_middle $x [expr {$channel($net) + 0.2}]
        via_stack $x $channel($net) 0.3 2 3
    }

    # x2 drain of the load down to the xmn6 gate strap
    set x [column xload 2]
    strap_via $x $mn6_gate
    draw_wire m2 0.2 $x [expr {$mn6_gate - 0.15}] $x $load_middle

    # xmn6 drains joined on metal2 across the fingers and on to R2
    lassign [terminal xrz R2] r2_x r2_y
    if {$r2_y != $mn6_middle} {
        error "R2 of xrz is not level with the xmn6 drains"
    }
    draw_wire m2 0.3 [expr {[column xmn6 0] - 0.15}] $mn6_middle $r2_x $mn6_middle

    # substrate ties joined on metal1
    set mn6_left [expr {[lindex [device_box xmn6] 0] + $implant_margin}]
    set mn6_right [expr {[lindex [device_box xmn6] 2] - $implant_margin}]
    set mn6_top [expr {[lindex [device_box xmn6] 3] - $implant_margin}]
    set rz_left [expr {[lindex [device_box xrz] 0] + $implant_margin}]
    draw_wire m1 0.3 $mn6_left $mn6_top $mn6_left $load_ring
    draw_wire m1 0.3 $mn6_right [expr {$mn6_ring + 2.0}] $rz_left [expr {$mn6_ring + 2.0}]

    # vss tap on the left side of the load ring
    set vss_x [expr {[lindex [device_box xload] 0] + $implant_margin}]
    set vss_y [expr {$load_ring + 1.0}]
    strap_via $vss_x $vss_y
    paint_rect m2 [expr {$vss_x - 0.6}] [expr {$vss_y - 0.15}] [expr {$vss_x + 0.1}] [expr {$vss_y + 0.15}]

    # channel buses and links to the upper row
    set x1_link [expr {[column xpair 1] + 0.1}]
    set x2_link [expr {[column xpair 2] + 0.7}]
    draw_wire m3 0.4 [expr {[column xload 0] - 0.2}] $channel(x1) [expr {[column xload 4] + 0.2}] $channel(x1)
    foreach {net x y level} [list x1 $x1_link $channel(x1) 3 x2 $x2_link $channel(x2) 3 \
            out $out_link_x $mn6_middle 2] {
        via_stack $x $y 0.3 $level 4 0.5
        via_stack $x $bus_y($net) 0.3 3 4
        draw_wire m4 0.3 $x $y $x $bus_y($net)
    }

    # nulling resistor: R1 (cz) up into the bottom plate
    lassign [terminal xrz R1] r1_x r1_y
    lassign [device_box xcc] cap_left cap_bottom
    via_stack $r1_x $r1_y 0.4 2 5
    draw_wire m5 0.6 $r1_x $r1_y $r1_x [expr {$cap_bottom + 0.3}]

    # top plate (x2) up to TopMetal2 and down again beside the capacitor, because magic's
    # MIM.e check flags a TopMetal1 tab across the MIM edge even when it is the plate's own
    set top_x [expr {$cap_left - 2.55}]
    set plate_x [expr {$cap_left + 1.95}]
    top_via $top_x $channel(x2)
    top_via $plate_x $channel(x2)
    draw_wire m7 2.0 [expr {$top_x - 0.95}] $channel(x2) [expr {$plate_x + 0.95}] $channel(x2)
    via_stack $top_x $channel(x2) 0.62 5 6
    via_stack $top_x $channel(x2) 0.4 3 5
    draw_wire m3 0.4 [expr {$x2_link - 0.2}] $channel(x2) [expr {$top_x + 0.2}] $channel(x2)

    # ports
    port_label inp m2 $port_left [expr {$gate_y(inp) - 0.15}] [expr {$port_left + 0.3}] [expr {$gate_y(inp) + 0.15}]
    port_label inn m2 $port_left [expr {$gate_y(inn) - 0.15}] [expr {$port_left + 0.3}] [expr {$gate_y(inn) + 0.15}]
    port_label out m3 [expr {$out_link_x - 0.2}] [expr {$bus_y(out) - 0.2}] [expr {$out_link_x + 0.2}] [expr {$bus_y(out) + 0.2}]
    port_label ib m2 [expr {$ib_end - 0.3}] [expr {$mirror_gate - 0.15}] $ib_end [expr {$mirror_gate + 0.15}]
    port_label vdd m2 [expr {$vdd_x - 0.3}] [expr {$vdd_ring - 0.15}] [expr {$vdd_x + 0.3}] [expr {$vdd_ring + 0.15}]
    port_label vss m2 [expr {$vss_x - 0.6}] [expr {$vss_y - 0.15}] [expr {$vss_x - 0.3}] [expr {$vss_y + 0.15}]
}

# transducer_path

# metal1 rail over a substrate or well tie
proc tie_rail {x1 x2 y height diffusion contact} {
    paint_rect m1 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    paint_rect $diffusion [expr {$x1 + 0.8}] [expr {$y - 0.18}] [expr {$x2 - 0.8}] [expr {$y + 0.18}]
    paint_rect $contact [expr {$x1 + 0.9}] [expr {$y - 0.08}] [expr {$x2 - 0.9}] [expr {$y + 0.08}]
}

# stubs run from a terminal to its net's track or rail once every device is placed
proc add_stub {net x y side} {
    global stubs
    lappend stubs [list $net $x $y $side]
}

# mos device with its columns and gate wired to stubs
# nets are drain, gate and source, and side is the row (below or above the channel)
proc place_mos {name device fingers width length x y nets side} {
    lassign $nets drain gate source
    if {$side eq "below"} {
        place_device $name $device $x $y w $width l $length nf $fingers \
            guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        align_top $name $y
        set toward 1
    } else {
        place_device $name $device $x $y w $width l $length nf $fingers \
            guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
        set toward -1
    }
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [column $name $index $fingers]
    }
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set suffix [expr {$fingers == 1 ? "" : "0"}]
    set column_y [lindex [terminal $name D$suffix] 1]
    set gate_y [lindex [terminal $name G$suffix] 1]

    # stubs leave each column at the end facing their track or rail
    set reach [expr {max(0.0, $width / 2.0 - 0.3)}]
    set near [expr {$column_y + $toward * $reach}]
    set far [expr {$column_y - $toward * $reach}]
    if {$fingers >= 4 && $side eq "above"} {
        # wide upper devices join drains at the near end and sources at the far end in metal2,
        # so one stub per net crosses the channel instead of one per column
        foreach {parity end net} [list 0 $near $drain 1 $far $source] {
            set joined {}
            for {set index $parity} {$index <= $fingers} {incr index 2} {
                lappend joined [lindex $columns $index]
            }
            foreach x $joined {
                via_stack $x $end 0.3 1 2
            }
            draw_wire m2 0.3 [lindex $joined 0] $end [lindex $joined end] $end
            add_stub $net [lindex $joined [expr {[llength $joined] / 2}]] $end $side
        }
    } else {
        set index 0
        foreach x $columns {
            set net [expr {$index % 2 == 0 ? $drain : $source}]
            add_stub $net $x [expr {$net in {vss vdd} ? $far : $near}] $side
            incr index
        }
    }

    set first_gate [expr {[lindex $columns 0] + $pitch / 2.0}]
    set last_gate [expr {[lindex $columns end] - $pitch / 2.0}]
    if {$fingers > 1} {
        draw_wire m1 0.16 $first_gate $gate_y $last_gate $gate_y
    }
    if {$side eq "below"} {
        set via_y [expr {$gate_y + 0.35}]
        draw_wire m1 0.3 $first_gate $gate_y $first_gate $via_y
        add_stub $gate $first_gate $via_y gate_below
    } elseif {$pitch < 1.0} {
        # at a narrow pitch the gate leaves sideways so its stack clears the column stubs
        set via_x [expr {[lindex $columns 0] - 0.8}]
        draw_wire m1 0.16 $via_x $gate_y $first_gate $gate_y
        add_stub $gate $via_x $gate_y gate_above
    } else {
        set via_y [expr {$gate_y - 0.6}]
        draw_wire m1 0.3 $first_gate $gate_y $first_gate $via_y
        add_stub $gate $first_gate $via_y gate_above
    }
}

# unit array, one generated device per letter of the order and a tied-off dummy at each end
proc unit_array {prefix device width length x y pitch order units dummy side} {
    set index 0
    foreach unit [concat dummy $order dummy] {
        if {$unit eq "dummy"} {
            set name ${prefix}_dummy_$index
            set nets [list $dummy $dummy $dummy]
        } else {
            lassign [dict get $units $unit] name drain gate
            set name ${name}_$index
            set nets [list $drain $gate $dummy]
        }
        place_mos $name $device 1 $width $length [expr {$x + $index * $pitch}] $y $nets $side
        incr index
    }
    return [expr {$x + ($index - 1) * $pitch}]
}

proc draw_transducer_path {} {
    global stubs
    set stubs {}

    # floorplan
    set rail_height 0.8
    set gap 1.5
    set nmos_top 8.8
    set track_pitch 1.0
    set track_nets {sink na ninx vcm src nin rm ga dp vcasn fast fastb dpx vcasp pb pa}

    # lower row, top aligned under the channel

    # resistor string as parallel segments, the fast part (xr1, xr2) in the middle and a dummy at each end
    # each entry: segment, net at its top end, net at its bottom end
    set resistor_row {
        xrd_0 vss vss
        xr3 rm r3
        xr4 r4 r3
        xr5 r4 r5
        xr1 src r1
        xr2 rm r1
        xr6 r6 r5
        xr7 r6 r7
        xr8 r8 r7
        xr9 r8 vcm
        xrd_1 vss vss
    }
    set x 2.0
    set position 0
    set resistor_pads {}
    foreach {name top bottom} $resistor_row {
        set length [expr {$name eq "xr9" ? 1.58 : 6.3}]
        place_device $name rhigh $x $nmos_top w 1 l $length bar 0 guard 0
        align_top $name $nmos_top
        lassign [terminal $name R1] pad_x top_y
        lassign [terminal $name R2] pad_x bottom_y
        dict lappend resistor_pads $top [list $position $pad_x $top_y]
        dict lappend resistor_pads $bottom [list $position $pad_x $bottom_y]
        incr position
        set x [expr {$x + 2.0}]
    }
    set x [expr {$x + $gap}]

    foreach {name width length fingers nets} {
        xmgn 1 0.6 1 {dp fast dpx}
        xmhn 2 0.6 1 {nin fast ninx}
        xmhd 1 0.6 1 {ninx fastb vss}
    } {
        place_mos $name sg13_hv_nmos $fingers [expr {double($width) / $fingers}] $length $x $nmos_top $nets below
        set x [expr {[lindex [device_box $name] 2] + $gap}]
    }

    # nmos 5:1 mirror as half units of 2/1, mirrored about the array centre
    # halves give every device an even count, so the mirrored row puts all four centroids at its centre
    # a xmnm1, b xmnm2, c xmnm1x, d xmnm2x
    set nmos_half {c c a c d c c a c c d c a c c c c a c d c c a b}
    set nmos_units {a {xmnm1 na nin} b {xmnm2 sink nin} c {xmnm1x na ninx} d {xmnm2x sink ninx}}
    set x [unit_array xmn sg13_hv_nmos 2 1 $x $nmos_top 2.0 \
        [concat $nmos_half [lreverse $nmos_half]] $nmos_units vss below]
    set lower_right [expr {$x + 0.84}]
    set vss_y [expr {$rail_height / 2.0}]

    select top cell
    if {[lindex [box values] 1] < 1.6} {
        error "the lower row reaches into the vss rail"
    }

    # resistor straps, in metal2 between neighbours and in metal3 over the pads between segments farther apart
    dict for {net pads} $resistor_pads {
        switch $net {
            vss {
                foreach pad $pads {
                    lassign $pad position pad_x pad_y
                    draw_wire m1 0.3 $pad_x $pad_y $pad_x $vss_y
                }
            }
            src - rm {
                foreach pad $pads {
                    lassign $pad position pad_x pad_y
                    add_stub $net $pad_x $pad_y metal2
                }
            }
            vcm {
                # vcm leaves the string at its bottom end and rises left of it
                lassign [lindex $pads 0] position pad_x pad_y
                set vcm_x 1.0
                set vcm_top [expr {$nmos_top + 0.5}]
                draw_wire m2 0.3 $pad_x [expr {$pad_y + 0.15}] $pad_x 1.05
                draw_wire m2 0.3 [expr {$pad_x + 0.15}] 1.2 [expr {$vcm_x - 0.15}] 1.2
                draw_wire m2 0.3 $vcm_x 1.05 $vcm_x [expr {$vcm_top + 0.15}]
                add_stub vcm $vcm_x $vcm_top metal2
                port_label vcm m2 [expr {$vcm_x - 0.1}] 1.1 [expr {$vcm_x + 0.1}] 1.3
            }
            default {
                lassign [lindex $pads 0] first first_x first_y
                lassign [lindex $pads 1] second second_x second_y
                if {abs($second - $first) == 1} {
                    draw_wire m2 0.37 $first_x $first_y $second_x $first_y
                } else {
                    via_stack $first_x $first_y 0.3 2 3
                    via_stack $second_x $second_y 0.3 2 3
                    draw_wire m3 0.3 $first_x $first_y $second_x $first_y
                }
            }
        }
    }

    # channel tracks
    set channel_bottom [expr {$nmos_top + 1.5}]
    set index 0
    foreach net $track_nets {
        set track_y($net) [expr {$channel_bottom + $index * $track_pitch}]
        incr index
    }
    set channel_top $track_y([lindex $track_nets end])

    # upper row, bottom aligned over the channel, with the pmos in one well
    set upper_bottom [expr {$channel_top + 2.0}]
    set x 2.5
    foreach {name width length fingers nets} {
        xms 20 0.6 2 {rm fast vcm}
        xmr 60 0.6 4 {dp ga src}
    } {
        place_mos $name sg13_hv_nmos $fingers [expr {double($width) / $fingers}] $length $x $upper_bottom $nets above
        set x [expr {[lindex [device_box $name] 2] + $gap}]
    }
    set well_left [expr {$x + 1.5}]
    set x [expr {$well_left + 1.0}]

    # pmos 1:1 mirror as half units of 5/1, mirrored about the array centre
    # a xmpm1, b xmpm2, c xmpm1x, d xmpm2x
    set pmos_half {d c d c d c a b}
    set pmos_units {a {xmpm1 pa dp} b {xmpm2 pb dp} c {xmpm1x pa dpx} d {xmpm2x pb dpx}}
    set x [unit_array xmp sg13_hv_pmos 5 1 $x $upper_bottom 2.2 \
        [concat $pmos_half [lreverse $pmos_half]] $pmos_units vdd above]
    set x [expr {$x + 1.46 + $gap}]

    foreach {name width length fingers nets} {
        xmgu  1   0.5 1  {dpx fast vdd}
        xmgp  2   0.5 1  {dp fastb dpx}
        xmpc1 256 0.8 16 {dp vcasp pa}
        xmpc2 256 0.8 16 {nin vcasp pb}
        xmhp  2   0.5 1  {nin fastb ninx}
    } {
        place_mos $name sg13_hv_pmos $fingers [expr {double($width) / $fingers}] $length $x $upper_bottom $nets above
        set x [expr {[lindex [device_box $name] 2] + $gap}]
    }
    set well_right [expr {$x - $gap + 1.0}]
    set x [expr {$well_right + 2.5}]

    place_mos xmnc1 sg13_hv_nmos 20 16 1 $x $upper_bottom {nin vcasn na} above
    set upper_right [lindex [device_box xmnc1] 2]

    select top cell
    set upper_top [lindex [box values] 3]

    # rails, with the upper vss pieces tied to the lower rail at the cell edges
    set width [expr {max($lower_right, $upper_right) + 1.0}]
    set top_y [expr {$upper_top + 0.8 + $rail_height / 2.0}]
    set rail_top [expr {$top_y + $rail_height / 2.0}]
    tie_rail 0 $width $vss_y $rail_height hvpsd hvpsc
    tie_rail 0 [expr {$well_left - 1.0}] $top_y $rail_height hvpsd hvpsc
    tie_rail $well_left $well_right $top_y $rail_height hvnsd hvnsc
    tie_rail [expr {$well_right + 1.0}] $width $top_y $rail_height hvpsd hvpsc
    paint_rect m1 0 0 0.5 $rail_top
    paint_rect m1 [expr {$width - 0.5}] 0 $width $rail_top
    paint_rect nwell $well_left [expr {$upper_bottom - 0.5}] $well_right [expr {$top_y + 0.9}]
    port_label vss m1 0.15 [expr {$vss_y - 0.1}] 0.35 [expr {$vss_y + 0.1}]
    port_label vdd m1 [expr {$well_left + 0.4}] [expr {$top_y - 0.1}] [expr {$well_left + 0.6}] [expr {$top_y + 0.1}]

    # stubs to rails and tracks
    foreach stub $stubs {
        lassign $stub net x y side
        if {$net in {vss vdd}} {
            set target [expr {$side in {below gate_below} ? $vss_y : $top_y}]
            via_stack $x $y 0.3 1 2
            draw_wire m2 0.24 $x $y $x $target
            via_stack $x $target 0.3 1 2
            continue
        }
        if {![info exists track_y($net)]} continue
        set target $track_y($net)
        lappend track_x($net) $x
        switch $side {
            metal2 {
                draw_wire m2 0.24 $x $y $x $target
                via_stack $x $target 0.3 2 3
            }
            below - gate_below {
                via_stack $x $y 0.3 1 2
                draw_wire m2 0.24 $x $y $x $target
                via_stack $x $target 0.3 2 3
            }
            above - gate_above {
                via_stack $x $y 0.3 1 4 0.5
                draw_wire m4 0.24 $x $y $x $target
                via_stack $x $target 0.3 3 4
            }
        }
    }
    foreach net $track_nets {
        set left [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.15}]
        set right [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.15}]
        set right [expr {max($right, $left + 0.6)}]
        draw_wire m3 0.3 $left $track_y($net) $right $track_y($net)
        if {$net in {ga src sink fast fastb vcasn vcasp}} {
            port_label $net m3 [expr {$left + 0.05}] [expr {$track_y($net) - 0.1}] \
                [expr {$left + 0.25}] [expr {$track_y($net) + 0.1}]
        }
    }
}

# drawing, checks and output
# a cell that fails to draw or has any drc error gets no GDS, and the run exits non-zero

units microns
set failed {}
foreach cell {acc_cell transducer_amp transducer_path} {
    file delete -force $cell.gds
    drc off
    cellname create $cell
    load $cell
    if {[catch {draw_$cell} message]} {
        puts stderr "$cell: $message"
        lappend failed $cell
        continue
    }
    set errors [drc_errors $cell]
    if {[llength $errors] > 0} {
        foreach {rule places} $errors {
            puts stderr "$cell drc: $rule ([llength $places])"
            foreach place [lrange $places 0 4] {
                puts stderr "    $place"
            }
        }
        lappend failed $cell
        continue
    }
    puts "$cell: [box width] x [box height] um"
    gds write $cell.gds
}
if {[llength $failed] > 0} {
    puts stderr "failed: $failed"
    exit 1
}
quit -noprompt
