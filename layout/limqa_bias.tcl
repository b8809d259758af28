# LIMQA bias, limqa_bias, from the kit's device generators

# Two device sections share one column: the NMOS pair in a p-tap ring at the bottom and the
# PMOS array in an n-well with its n-tap ring above. Source and drain tracks run on m2, the
# internal nets join on m3 buses at the left, and the signal ports leave at the right edge.
set bias_pitch 0.7
set bias_gap 0.3

proc bias_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc bias_paint {layer x0 y0 x1 y1} {
    bias_box $x0 $y0 $x1 $y1
    paint $layer
}

proc bias_via1 {x y} {
    bias_paint m1 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    bias_paint m2 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    bias_paint via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}

proc bias_via2 {x y} {
    bias_paint m2 [expr {$x - 0.185}] [expr {$y - 0.34}] [expr {$x + 0.185}] [expr {$y + 0.34}]
    bias_paint m3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    bias_paint via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

# tap strip, p-type on the substrate or n-type in the well
proc bias_tap {type x0 y0 x1 y1} {
    if {$type eq "p"} {
        set diffusion psubdiff
        set contact psc
    } else {
        set diffusion nsubdiff
        set contact nsc
    }
    bias_paint $diffusion $x0 $y0 $x1 $y1
    bias_paint $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    bias_paint li [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    bias_paint mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    bias_paint m1 [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
}

proc bias_ring {type x0 y0 x1 y1} {
    bias_tap $type $x0 $y0 [expr {$x0 + 0.6}] $y1
    bias_tap $type [expr {$x1 - 0.6}] $y0 $x1 $y1
    bias_tap $type $x0 $y0 $x1 [expr {$y0 + 0.6}]
    bias_tap $type $x0 [expr {$y1 - 0.6}] $x1 $y1
}

# Supply strap on m1, m2 and m3 outside a ring side, from the tap's outer edge. The via1 and via2 arrays sit in separate
# bands, and neither lies over the tap's own contacts.
proc bias_strap {x0 x1 tap_edge outer} {
    set step [expr {$outer > $tap_edge ? 1 : -1}]
    set band1 [expr {$tap_edge + 0.8*$step}]
    set band2 [expr {$tap_edge + 1.6*$step}]
    foreach {layer from to} [list m1 [expr {$tap_edge - 0.3*$step}] $band1 \
                                  m2 $tap_edge $outer m3 $tap_edge $outer] {
        bias_paint $layer $x0 [expr {min($from, $to)}] $x1 [expr {max($from, $to)}]
    }
    foreach {layer from to} [list via1 [expr {$tap_edge + 0.1*$step}] [expr {$band1 - 0.1*$step}] \
                                  via2 [expr {$band1 + 0.1*$step}] [expr {$band2 - 0.1*$step}]] {
        bias_paint $layer [expr {$x0 + 0.3}] [expr {min($from, $to)}] [expr {$x1 - 0.3}] [expr {max($from, $to)}]
    }
}

# Generated devices are placed by the left edge of their diffusion (dx) and the bottom of
# their channel (cy). These are the generator's offsets from its bounding box to the channel
# and its gate contact, for guard 0 and one finger.
proc bias_device {name type w l dx cy gate} {
    if {$type eq "nfet"} {
        set left 0.0
        if {$gate eq "top"} { set below 0.13 } else { set below 0.44 }
    } else {
        set left 0.18
        set below 0.5
    }
    bias_box [expr {$dx - $left}] [expr {$cy - $below}] [expr {$dx - $left}] [expr {$cy - $below}]
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 {*}$contacts \
        viasrc 100 viadrn 100 viagate 100

    # gate contact's m1, bottom and top
    if {$gate eq "top"} {
        return [list [expr {$cy + $w + 0.16}] [expr {$cy + $w + 0.39}]]
    } elseif {$type eq "nfet"} {
        return [list [expr {$cy - 0.39}] [expr {$cy - 0.16}]]
    }
    return [list [expr {$cy - 0.435}] [expr {$cy - 0.205}]]
}

proc bias_track_add {net y x} {
    global bias_tracks
    set key [list $net $y]
    if {[dict exists $bias_tracks $key]} {
        lassign [dict get $bias_tracks $key] low high
        dict set bias_tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bias_tracks $key [list $x $x]
    }
}

# One row of single-finger devices, source on the left. An item is {source drain gate}, with
# an optional width of its own that keeps the row's channel bottom, or "dummy" for a device
# with every terminal on the supply. Source and drain stubs run to the
# side away from the gate contacts: to the net's track in tracks, or for the supply to the
# ring side at rail. Gate stubs run to the gate track, and a dummy's gate runs along its
# contact to the nearer ring side, whose m1 spans ring_left to ring_right.
proc bias_row {name type w l x0 cy gate items tracks gate_y supply rail ring_left ring_right} {
    global bias_gap
    set k 0
    foreach item $items {
        if {$item eq "dummy"} {
            set item [list $supply $supply $supply]
        }
        lassign $item source drain gate_net width
        if {$width eq ""} { set width $w }
        set dx [expr {$x0 + $k*(0.58 + $l + $bias_gap)}]
        lassign [bias_device ${name}_$k $type $width $l $dx $cy $gate] pad_low pad_high

        foreach {net stub} [list $source [expr {$dx + 0.145}] $drain [expr {$dx + 0.435 + $l}]] {
            if {$net eq $supply} {
                set end $rail
            } else {
                set end [dict get $tracks $net]
                bias_via1 $stub $end
                bias_track_add $net $end $stub
            }
            if {$gate eq "top"} {
                set strip [expr {$cy + 0.3}]
            } else {
                set strip [expr {$cy + $width - 0.3}]
            }
            bias_paint m1 [expr {$stub - 0.13}] [expr {min($strip, $end)}] [expr {$stub + 0.13}] \
                [expr {max($strip, $end)}]
        }

        set middle [expr {$dx + 0.29 + $l/2.0}]
        if {$gate_net eq $supply} {
            if {$middle < ($ring_left + $ring_right)/2.0} {
                bias_paint m1 $ring_left $pad_low [expr {$middle + 0.3}] $pad_high
            } else {
                bias_paint m1 [expr {$middle - 0.3}] $pad_low $ring_right $pad_high
            }
        } else {
            bias_paint m1 [expr {$middle - 0.13}] [expr {min($pad_low, $gate_y)}] [expr {$middle + 0.13}] \
                [expr {max($pad_high, $gate_y)}]
            bias_via1 $middle $gate_y
            bias_track_add $gate_net $gate_y $middle
        }
        incr k
    }
}

proc limqa_bias_draw {outdir} {
    global bias_pitch bias_tracks
    set bias_tracks [dict create]

    load limqa_bias -force
    select top cell
    snap internal

    # columns: m3 buses, ring sides, devices, right edge
    set bus_x [dict create pmos_gate 0.5 iref 1.5]
    set ring_left 2.3
    set ring_right 39.92
    set right_edge 40.92
    set nmos_x 3.5
    set pmos_x 3.98
    set rail_left [expr {$ring_left + 0.3}]
    set rail_right [expr {$ring_right - 0.3}]

    # NMOS pair, 5/8 fingers: reference (iref) and turn-around (pmos_gate) cross-coupled over
    # two rows, gate contacts facing the shared iref track between the rows
    set reference {vss iref iref}
    set turn {vss pmos_gate iref}
    set nmos_bottom [list dummy $reference $turn dummy]
    set nmos_top [list dummy $turn $reference dummy]

    set vss_tap 1.6
    bias_strap 0 $right_edge $vss_tap 0
    set vss_rail [expr {$vss_tap + 0.3}]
    set below [dict create pmos_gate 2.7 iref 3.4]
    set cy_bottom 4.1
    set iref_gate [expr {$cy_bottom + 5 + 0.39 + 0.45}]
    set cy_top [expr {$iref_gate + 0.45 + 0.39}]
    set above [dict create iref [expr {$cy_top + 5 + 0.6}] pmos_gate [expr {$cy_top + 5 + 0.6 + $bias_pitch}]]
    set ring_top [expr {[dict get $above pmos_gate] + 1.075}]
    bias_row nmos_bottom nfet 5 8 $nmos_x $cy_bottom top $nmos_bottom $below $iref_gate vss $vss_rail \
        $rail_left $rail_right
    bias_row nmos_top nfet 5 8 $nmos_x $cy_top bottom $nmos_top $above $iref_gate vss \
        [expr {$ring_top - 0.3}] $rail_left $rail_right
    bias_ring p $ring_left $vss_tap $ring_right $ring_top

    # PMOS array, ten 12/2 units with a dummy at each end: every output takes two units placed
    # symmetrically about the diode's pair, so all centroids meet at the array's centre
    set well_bottom [expr {$ring_top + 1.0}]
    set pmos_tap [expr {$well_bottom + 0.4}]
    set pmos_gate_y [expr {$pmos_tap + 1.0}]
    set cy_pmos [expr {$pmos_gate_y + 0.4 + 0.435}]
    set order {ibias_det ibias_negm ibias_buf ibias_gain pmos_gate}
    set unit_width [dict create pmos_gate 12 ibias_gain 12 ibias_buf 12 ibias_negm 12 ibias_det 12]
    set units {}
    foreach net [concat $order [lreverse $order]] {
        lappend units [list vdd $net pmos_gate [dict get $unit_width $net]]
    }
    set pmos_items [concat dummy $units dummy]
    set drains [dict create]
    set y [expr {$cy_pmos + 12 + 0.6}]
    foreach net [lreverse $order] {
        dict set drains $net $y
        set y [expr {$y + $bias_pitch}]
    }
    set vdd_tap [expr {$y - $bias_pitch + 0.365}]
    bias_row pmos pfet 12 2 $pmos_x $cy_pmos bottom $pmos_items $drains $pmos_gate_y vdd \
        [expr {$vdd_tap + 0.3}] $rail_left $rail_right
    bias_ring n $ring_left $pmos_tap $ring_right [expr {$vdd_tap + 0.6}]
    bias_paint nwell [expr {$ring_left - 0.4}] $well_bottom [expr {$ring_right + 0.4}] [expr {$vdd_tap + 1.0}]
    bias_strap 0 $right_edge [expr {$vdd_tap + 0.6}] [expr {$vdd_tap + 2.2}]

    # m2 tracks: internal nets run left to their m3 bus, ports right to the edge
    set ports {iref ibias_gain ibias_buf ibias_negm ibias_det}
    set span [dict create]
    dict for {key extent} $bias_tracks {
        lassign $key net y
        lassign $extent low high
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set low [expr {min($low, $bx + 0.05)}]
            bias_via2 $bx $y
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] bottom top
                dict set span $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
            } else {
                dict set span $net [list $y $y]
            }
        }
        if {$net in $ports && ($net ne "iref" || $y == $iref_gate)} {
            set high [expr {$right_edge - 0.25}]
        }
        bias_paint m2 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
    }
    dict for {net extent} $span {
        set bx [dict get $bus_x $net]
        lassign $extent bottom top
        bias_paint m3 [expr {$bx - 0.25}] [expr {$bottom - 0.4}] [expr {$bx + 0.25}] [expr {$top + 0.4}]
    }

    # ports in the schematic's order: signals at the right edge, supplies on their straps
    set index 1
    foreach net $ports {
        if {$net eq "iref"} {
            set y $iref_gate
        } else {
            set y [dict get $drains $net]
        }
        bias_box [expr {$right_edge - 0.4}] [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
        label $net c metal2
        port make $index
        incr index
    }
    foreach {net y} [list vdd [expr {$vdd_tap + 1.9}] vss 0.3] {
        bias_box 0 [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
        label $net c metal3
        port make $index
        incr index
    }

    # write from inside the folder, because Magic renames a cell written under a path
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_bias.gds
    cd $here
}

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_bias_draw $outdir
quit -noprompt
