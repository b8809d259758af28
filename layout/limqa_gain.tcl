# LIMQA gain stage, limqa_gain, from the kit's device generators

# input rows, bottom first, one letter a unit of two fingers around a shared drain
set gain_input_rows {pnnppnnppnnppnnp nppnnppnnppnnppn}
set gain_input_y {0.0 6.0}

# cascode groups left to right, side and units, each group one diffusion
set gain_cascode_groups {{p 1} {n 2} {p 2} {n 2} {p 2} {n 2} {p 2} {n 2} {p 1}}
set gain_cascode_y 13.7

# m4 straps from the input rows' mid bands to the cascodes' mid tracks, mirrored
set gain_mid_straps {p {-8.1 -3.3 1.5 6.3} n {-6.3 -1.5 3.3 8.1}}

proc gain_rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc gain_label {net layer x0 y0 x1 y1 index} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $net c $layer
    port make $index
}

# generated device centred at x y
proc gain_place {name x y angle device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
}

# Via regions with their metals just past them. The lower metals reach further only along
# y, so vias on neighbouring strips keep their spacing.
proc gain_via1 {x0 y0 x1 y1} {
    gain_rect metal1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    gain_rect metal2 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    gain_rect via1 $x0 $y0 $x1 $y1
}

proc gain_via2 {x0 y0 x1 y1} {
    gain_rect metal2 $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
    gain_rect metal3 [expr {$x0 - 0.025}] [expr {$y0 - 0.025}] [expr {$x1 + 0.025}] [expr {$y1 + 0.025}]
    gain_rect via2 $x0 $y0 $x1 $y1
}

proc gain_via3 {x0 y0 x1 y1} {
    gain_rect metal3 [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    gain_rect metal4 [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    gain_rect via3 $x0 $y0 $x1 $y1
}

# single via1 centred at x y
proc gain_via1_at {x y} {
    gain_via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# substrate tap strip
proc gain_tap {x0 y0 x1 y1} {
    gain_rect psubdiff $x0 $y0 $x1 $y1
    gain_rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    gain_rect li [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    gain_rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    gain_rect metal1 [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
}

# One input row: a single diffusion of 34 fingers, a dummy at each end. Unit u owns fingers
# 2u+2 and 2u+3 around drain strip 2u+2. The generator contacts odd fingers below and even
# ones above, so poly straps over both ends of each drain join the unit's two gates, and
# the gate is fed from both pads, which halves its share of the input's series
# resistance. Over the fingers run three m2 bands: mid_p on top, vss in the middle, mid_n
# below. Gate tracks lie under the row (in_p nearest) and over it (in_n nearest), and
# neighbouring rows share the tracks between them.
proc gain_input_row {index y pattern} {
    set width 3.3
    set half [expr {$width / 2.0}]
    set pitch 0.54
    set count 34
    set left [expr {-$count * $pitch / 2.0}]
    gain_place input$index 0 $y 0 sky130_fd_pr__nfet_01v8 w $width l 0.25 nf $count guard 0

    set band [dict create mid_p [list [expr {$y + 0.75}] [expr {$y + 1.65}]] \
                  vss [list [expr {$y - 0.45}] [expr {$y + 0.45}]] \
                  mid_n [list [expr {$y - 1.65}] [expr {$y - 0.75}]]]
    set below [dict create in_p [expr {$y - 2.54}] in_n [expr {$y - 3.24}]]
    set above [dict create in_p [expr {$y + 3.46}] in_n [expr {$y + 2.76}]]

    # strips: sources and the outer ends on vss, drains on their unit's side
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$left + $k * $pitch}]
        if {$k % 2 == 1 || $k == 0 || $k == $count} {
            set net vss
        } else {
            set net mid_[string index $pattern [expr {($k - 2) / 2}]]
        }
        lassign [dict get $band $net] low high
        gain_via1 [expr {$x - 0.13}] [expr {$low + 0.06}] [expr {$x + 0.13}] [expr {$high - 0.06}]
    }

    # unit gates
    for {set u 0} {$u < 16} {incr u} {
        set net in_[string index $pattern $u]
        set even [expr {$left + (2 * $u + 1.5) * $pitch}]
        set odd [expr {$left + (2 * $u + 2.5) * $pitch}]
        gain_rect poly [expr {$even - 0.125}] [expr {$y - $half - 0.44}] [expr {$odd + 0.165}] [expr {$y - $half - 0.11}]
        gain_rect poly [expr {$even - 0.165}] [expr {$y + $half + 0.11}] [expr {$odd + 0.125}] [expr {$y + $half + 0.44}]
        set ty [dict get $below $net]
        gain_rect metal1 [expr {$odd - 0.13}] [expr {$ty - 0.16}] [expr {$odd + 0.13}] [expr {$y - $half - 0.2}]
        gain_via1_at $odd $ty
        set ty [dict get $above $net]
        gain_rect metal1 [expr {$even - 0.13}] [expr {$y + $half + 0.2}] [expr {$even + 0.13}] [expr {$ty + 0.16}]
        gain_via1_at $even $ty
    }

    # dummy gates onto the outer strips
    set strip [expr {$left}]
    set finger [expr {$left + 0.5 * $pitch}]
    gain_rect metal1 [expr {$strip - 0.115}] [expr {$y - $half - 0.39}] [expr {$finger + 0.145}] [expr {$y - $half - 0.16}]
    gain_rect metal1 [expr {$strip - 0.115}] [expr {$y - $half - 0.39}] [expr {$strip + 0.115}] [expr {$y - $half + 0.1}]
    set strip [expr {-$left}]
    set finger [expr {-$left - 0.5 * $pitch}]
    gain_rect metal1 [expr {$finger - 0.145}] [expr {$y + $half + 0.16}] [expr {$strip + 0.115}] [expr {$y + $half + 0.39}]
    gain_rect metal1 [expr {$strip - 0.115}] [expr {$y + $half - 0.1}] [expr {$strip + 0.115}] [expr {$y + $half + 0.39}]

    return [list $band [concat $below $above]]
}

proc limqa_gain_draw {outdir} {
    global gain_input_rows gain_input_y gain_cascode_groups gain_cascode_y gain_mid_straps
    load limqa_gain -force
    snap internal

    # ring, vertical lines and tank buses, in um from the array's centre
    set ring_in 13.7
    set ring_out 14.5
    set ring_bottom -9.4
    set in_x 15.4
    set resistor_x 16.95
    set resistor_y 2.63
    set bus_p_half 11.6
    set bus_n_half 15.0
    set yc $gain_cascode_y
    set ring_top [expr {$yc + 3.4}]
    set bus_n_top [expr {$yc + 3.7}]
    set bus_p_bottom [expr {$yc + 4.2}]
    set top [expr {$yc + 8.1}]

    # guard ring
    gain_tap [expr {-$ring_out}] $ring_bottom $ring_out [expr {$ring_bottom + 0.8}]
    gain_tap [expr {-$ring_out}] [expr {$ring_top - 0.8}] $ring_out $ring_top
    gain_tap [expr {-$ring_out}] $ring_bottom [expr {-$ring_in}] $ring_top
    gain_tap $ring_in $ring_bottom $ring_out $ring_top

    set tracks [dict create]

    # Input rows and their exits: mid bands straight up to the cascodes on m4 straps, vss
    # bands onto the ring, gate tracks to the input lines. A landing under the mid tracks
    # stops short of them, because they are m3 too.
    foreach pattern $gain_input_rows y $gain_input_y index {1 2} {
        lassign [gain_input_row $index $y $pattern] band row_tracks
        foreach {net ty} $row_tracks {
            dict set tracks [format %.2f $ty] $net
        }
        foreach side {p n} {
            lassign [dict get $band mid_$side] low high
            gain_rect metal2 -9.35 $low 9.35 $high
            foreach x [dict get $gain_mid_straps $side] {
                gain_via2 [expr {$x - 0.3}] [expr {$low + 0.05}] [expr {$x + 0.3}] [expr {$high - 0.1}]
                gain_via3 [expr {$x - 0.3}] [expr {$low + 0.05}] [expr {$x + 0.3}] [expr {$high - 0.1}]
            }
        }
        lassign [dict get $band vss] low high
        gain_rect metal2 [expr {-$ring_out + 0.14}] $low [expr {$ring_out - 0.14}] $high
        foreach side {-1 1} {
            set x [expr {$side * ($ring_in + $ring_out) / 2.0}]
            gain_via1 [expr {$x - 0.2}] [expr {$low + 0.05}] [expr {$x + 0.2}] [expr {$high - 0.05}]
        }
    }

    # gate tracks across the rows, in_p out to the left line and in_n to the right
    dict for {ty net} $tracks {
        if {$net eq "in_p"} {
            set x [expr {-$in_x}]
            gain_rect metal2 [expr {$x - 0.3}] [expr {$ty - 0.2}] 9.4 [expr {$ty + 0.2}]
        } else {
            set x $in_x
            gain_rect metal2 -9.4 [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
        }
        gain_via2 [expr {$x - 0.25}] [expr {$ty - 0.14}] [expr {$x + 0.25}] [expr {$ty + 0.14}]
    }


    # The input pair's sources reach vss through a centre strap rather than round the ring,
    # so their rise above the replica's stays well under a millivolt.
    gain_rect metal3 -0.6 [expr {$ring_bottom + 0.14}] 0.6 [expr {[lindex $gain_input_y end] + 0.45}]
    foreach y $gain_input_y {
        gain_via2 -0.5 [expr {$y - 0.4}] 0.5 [expr {$y + 0.4}]
    }
    gain_via1 -0.5 [expr {$ring_bottom + 0.25}] 0.5 [expr {$ring_bottom + 0.55}]
    gain_via2 -0.5 [expr {$ring_bottom + 0.25}] 0.5 [expr {$ring_bottom + 0.55}]

    # Cascode row: each group a diffusion of its own, sources on mid, drains on tank. Gates
    # are joined by m1 bars along both ends and a post at each end of the row.
    set pitch 0.48
    set half 1.75
    set gap 0.5
    set span 0
    foreach group $gain_cascode_groups {
        set span [expr {$span + 2 * [lindex $group 1] * $pitch + 0.29 + $gap}]
    }
    set span [expr {$span - $gap}]
    set x [expr {-$span / 2.0}]
    set mid_y [dict create p [expr {$yc - 2.7}] n [expr {$yc - 3.6}]]
    set plates [dict create p {} n {}]
    set index 0
    foreach group $gain_cascode_groups {
        lassign $group side units
        set fingers [expr {2 * $units}]
        set width [expr {$fingers * $pitch + 0.29}]
        set xg [expr {$x + $width / 2.0}]
        incr index
        gain_place cascode$index $xg $yc 0 sky130_fd_pr__nfet_01v8 w 3.5 l 0.15 nf $fingers guard 0
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$xg - $fingers * $pitch / 2.0 + $k * $pitch}]
            if {$k % 2 == 0} {
                gain_via1 [expr {$sx - 0.13}] [expr {$yc - $half + 0.05}] [expr {$sx + 0.13}] [expr {$yc - $half + 1.25}]
                set ty [dict get $mid_y $side]
                gain_rect metal2 [expr {$sx - 0.14}] [expr {$ty - 0.245}] [expr {$sx + 0.14}] [expr {$yc - $half + 1.28}]
                gain_via2 [expr {$sx - 0.14}] [expr {$ty - 0.2}] [expr {$sx + 0.14}] [expr {$ty + 0.2}]
            } else {
                gain_via1 [expr {$sx - 0.13}] [expr {$yc - $half + 0.05}] [expr {$sx + 0.13}] [expr {$yc + $half - 0.05}]
                gain_rect metal2 [expr {$sx - 0.14}] [expr {$yc - $half}] [expr {$sx + 0.14}] [expr {$yc + $half}]
                gain_via2 [expr {$sx - 0.14}] [expr {$yc - $half + 0.07}] [expr {$sx + 0.14}] [expr {$yc + $half - 0.07}]
            }
        }
        dict lappend plates $side [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $gap}]
    }
    set row_left [expr {-$span / 2.0}]
    set row_right [expr {$span / 2.0}]

    # gate bars and end posts
    set post_left [expr {$row_left - 0.45}]
    set post_right [expr {$row_right + 0.45}]
    gain_rect metal1 [expr {$post_left - 0.15}] [expr {$yc - $half - 0.39}] [expr {$post_right + 0.15}] [expr {$yc - $half - 0.16}]
    gain_rect metal1 [expr {$post_left - 0.15}] [expr {$yc + $half + 0.16}] [expr {$post_right + 0.15}] [expr {$yc + $half + 0.39}]
    foreach px [list $post_left $post_right] {
        gain_rect metal1 [expr {$px - 0.15}] [expr {$yc - $half - 0.39}] [expr {$px + 0.15}] [expr {$yc + $half + 0.39}]
    }

    # dummies at both ends, every terminal on the ring
    foreach side {-1 1} {
        set xd [expr {$side * ($span / 2.0 + 1.0 + 0.625)}]
        gain_place cascode_dummy[expr {$side < 0 ? "l" : "r"}] $xd $yc 0 sky130_fd_pr__nfet_01v8 w 3.5 l 0.15 nf 2 guard 0
        gain_rect metal1 [expr {$xd - 0.595}] [expr {$yc - $half - 0.39}] [expr {$xd + 0.595}] [expr {$yc - $half + 0.15}]
        gain_rect metal1 [expr {$xd - 0.595}] [expr {$yc + $half - 0.15}] [expr {$xd + 0.595}] [expr {$yc + $half + 0.39}]
        if {$side < 0} {
            gain_rect metal1 [expr {-$ring_in - 0.2}] [expr {$yc - $half - 0.39}] [expr {$xd + 0.595}] [expr {$yc - $half - 0.16}]
        } else {
            gain_rect metal1 [expr {$xd - 0.595}] [expr {$yc - $half - 0.39}] [expr {$ring_in + 0.2}] [expr {$yc - $half - 0.16}]
        }
    }

    # mid tracks under the cascodes, with the straps up from the input rows
    foreach side {p n} {
        set ty [dict get $mid_y $side]
        gain_rect metal3 $row_left [expr {$ty - 0.3}] $row_right [expr {$ty + 0.3}]
        set low [expr {[lindex $gain_input_y 0] + ($side eq "p" ? 0.75 : -1.65)}]
        foreach x [dict get $gain_mid_straps $side] {
            gain_via3 [expr {$x - 0.3}] [expr {$ty - 0.25}] [expr {$x + 0.3}] [expr {$ty + 0.25}]
            gain_rect metal4 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$ty + 0.3}]
        }
    }

    # Tank plates on m3 over each group, tank_n onto the bus over the row, tank_p under it
    # to the bus above. Both buses are m4, tank_n reaching the top edge at both ends.
    foreach side {p n} {
        foreach plate [dict get $plates $side] {
            lassign $plate x0 x1
            if {$side eq "n"} {
                gain_rect metal3 $x0 [expr {$yc - $half}] $x1 [expr {$bus_n_top - 0.1}]
                gain_via3 [expr {$x0 + 0.06}] [expr {$yc - $half + 0.06}] [expr {$x1 - 0.06}] [expr {$bus_n_top - 0.16}]
            } else {
                gain_rect metal3 $x0 [expr {$yc - $half}] $x1 [expr {$top - 0.1}]
                gain_via3 [expr {$x0 + 0.06}] [expr {$bus_p_bottom + 0.1}] [expr {$x1 - 0.06}] [expr {$top - 0.16}]
            }
        }
    }
    gain_rect metal4 [expr {-$bus_n_half}] [expr {$yc - $half - 0.2}] $bus_n_half $bus_n_top
    gain_rect metal4 [expr {-$bus_n_half}] $bus_n_top [expr {-$bus_p_half - 0.4}] $top
    gain_rect metal4 [expr {$bus_p_half + 0.4}] $bus_n_top $bus_n_half $top
    gain_rect metal4 [expr {-$bus_p_half}] $bus_p_bottom $bus_p_half $top

    # replica diode and cascode sink under the input rows, sources onto the ring
    set dy -6.3
    set sink_x 6.0
    set ibias_y $dy
    set sink_y [expr {$dy - 0.9}]
    foreach {name dx} [list replica [expr {-$sink_x}] sink $sink_x] {
        gain_place $name $dx $dy 0 sky130_fd_pr__nfet_01v8 w 3.2 l 0.25 nf 1 guard 0
        set s [expr {$dx - 0.27}]
        set d [expr {$dx + 0.27}]
        gain_rect metal1 [expr {$s - 1.1}] [expr {$dy - 0.2}] [expr {$s + 0.115}] [expr {$dy + 0.2}]
        gain_rect metal1 [expr {$s - 1.1}] [expr {$ring_bottom + 0.5}] [expr {$s - 0.8}] [expr {$dy + 0.2}]
        if {$name eq "replica"} {
            foreach dir {-1 1} {
                set p0 [expr {$dy + $dir * 1.76}]
                set p1 [expr {$dy + $dir * 1.99}]
                gain_rect metal1 [expr {$dx - 0.145}] [expr {min($p0, $p1)}] [expr {$d + 0.115}] [expr {max($p0, $p1)}]
                set e0 [expr {$dy + $dir * 1.5}]
                gain_rect metal1 [expr {$d - 0.115}] [expr {min($e0, $p1)}] [expr {$d + 0.115}] [expr {max($e0, $p1)}]
            }
            gain_via1_at $d $dy
        } else {
            # gate up from the top pad and down to the ibias line, drain out on its own line
            gain_rect metal1 [expr {$dx - 0.145}] [expr {$dy - 2.2}] [expr {$dx + 0.145}] [expr {$dy - 1.76}]
            gain_rect metal1 [expr {$dx - 0.145}] [expr {$dy + 1.76}] [expr {$dx + 0.145}] [expr {$dy + 2.45}]
            gain_via1_at $dx [expr {$dy + 2.3}]
            gain_rect metal2 [expr {$dx - 0.13}] $dy [expr {$dx + 0.13}] [expr {$dy + 2.46}]
            gain_via1_at $d $sink_y
        }
    }

    # gate resistors beside the input lines: ibias at the bottom, the input at the top
    foreach {name side} {gate_p -1 gate_n 1} {
        set rx [expr {$side * $resistor_x}]
        gain_place $name $rx $resistor_y 0 sky130_fd_pr__res_high_po_0p35 l 19.5 guard 0
        gain_rect metal1 [expr {$rx - 0.13}] [expr {$resistor_y - 9.8}] [expr {$rx + 0.13}] [expr {$ibias_y + 0.16}]
        gain_via1_at $rx $ibias_y
        set iy [expr {$resistor_y + 11.4}]
        gain_via1_at $rx $iy
        set ix [expr {$side * $in_x}]
        gain_rect metal2 [expr {min($rx, $ix) - 0.16}] [expr {$iy - 0.2}] [expr {max($rx, $ix) + 0.16}] [expr {$iy + 0.2}]
        gain_via2 [expr {$ix - 0.25}] [expr {$iy - 0.14}] [expr {$ix + 0.25}] [expr {$iy + 0.14}]
        gain_rect metal3 [expr {$ix - 0.3}] $ring_bottom [expr {$ix + 0.3}] [expr {$iy + 0.3}]
    }

    # cascode resistor right of gate_n: cascode gate at the bottom, vdd at the top
    set rx 18.55
    set bar_x 19.55
    gain_place cascode_resistor $rx $resistor_y 0 sky130_fd_pr__res_high_po_0p35 l 18.4 guard 0
    set pad_low [expr {$resistor_y - 9.15 - 0.2}]
    gain_rect metal1 [expr {$rx - 0.13}] [expr {$sink_y - 0.16}] [expr {$rx + 0.13}] $pad_low
    gain_via1_at $rx $sink_y
    gain_rect metal2 [expr {$sink_x + 0.27 - 0.13}] [expr {$sink_y - 0.2}] [expr {$bar_x + 0.15}] [expr {$sink_y + 0.2}]
    set gy [expr {$yc - 1.0}]
    gain_rect metal2 [expr {$bar_x - 0.15}] [expr {$sink_y - 0.2}] [expr {$bar_x + 0.15}] [expr {$gy + 0.2}]
    gain_via1_at $post_right $gy
    gain_rect metal2 [expr {$post_right - 0.13}] [expr {$gy - 0.2}] [expr {$bar_x + 0.15}] [expr {$gy + 0.2}]

    # ibias line along the bottom, from the replica MIM to gate_n
    set mim_half 8.93
    set mim_x [expr {20.35 + $mim_half}]
    gain_rect metal2 [expr {-$mim_x + 5.2}] [expr {$ibias_y - 0.2}] [expr {$resistor_x + 0.16}] [expr {$ibias_y + 0.2}]

    # MIMs outside the resistors
    gain_place replica_cap [expr {-$mim_x}] $resistor_y 0 sky130_fd_pr__cap_mim_m3_1 w 16 l 16
    gain_place cascode_cap $mim_x $resistor_y 0 sky130_fd_pr__cap_mim_m3_1 w 16 l 16
    set plate_low [expr {$resistor_y - 7.805}]
    set plate_high [expr {$resistor_y + 7.805}]

    # Replica MIM: top plate down to the ibias line, bottom plate to the ring. The top
    # plate's m3 landing sits 1.34 um clear of the MIM, as the kit's capm.11 asks.
    set x [expr {-$mim_x + 6.0}]
    set y [expr {$ibias_y - 1.0}]
    gain_rect metal4 [expr {$x - 1.0}] [expr {$y - 0.4}] [expr {$x + 1.0}] [expr {$plate_low + 0.5}]
    gain_via3 [expr {$x - 0.6}] [expr {$y - 0.16}] [expr {$x + 0.6}] [expr {$y + 0.16}]
    gain_via2 [expr {$x - 0.6}] [expr {$y - 0.14}] [expr {$x + 0.6}] [expr {$y + 0.14}]
    gain_rect metal2 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] $ibias_y
    set y 10.2
    set edge [expr {-$mim_x + $mim_half}]
    gain_rect metal3 [expr {$edge - 0.5}] [expr {$y - 0.25}] [expr {$edge + 0.7}] [expr {$y + 0.25}]
    gain_via2 [expr {$edge + 0.2}] [expr {$y - 0.14}] [expr {$edge + 0.6}] [expr {$y + 0.14}]
    gain_rect metal2 [expr {$edge + 0.1}] [expr {$y - 0.2}] [expr {-$ring_in - 0.14}] [expr {$y + 0.2}]
    gain_via1 [expr {-$ring_out + 0.2}] [expr {$y - 0.15}] [expr {-$ring_in - 0.2}] [expr {$y + 0.15}]

    # cascode MIM: bottom plate onto the cascode gate bar, top plate over to the vdd end
    set edge [expr {$mim_x - $mim_half}]
    gain_rect metal3 [expr {$bar_x - 0.2}] -0.3 [expr {$edge + 0.5}] 0.3
    gain_via2 [expr {$bar_x - 0.14}] -0.2 [expr {$bar_x + 0.14}] 0.2
    set vy [expr {$resistor_y + 11.0}]
    gain_rect metal4 [expr {$rx - 0.3}] [expr {$plate_high - 0.5}] [expr {$edge + 1.5}] [expr {$vy + 0.6}]
    gain_rect metal3 [expr {$rx - 0.3}] [expr {$vy - 0.3}] [expr {$rx + 0.3}] [expr {$vy + 0.3}]
    gain_via3 [expr {$rx - 0.16}] [expr {$vy - 0.16}] [expr {$rx + 0.16}] [expr {$vy + 0.16}]
    gain_via2 [expr {$rx - 0.14}] [expr {$vy - 0.14}] [expr {$rx + 0.14}] [expr {$vy + 0.14}]
    gain_via1_at $rx $vy

    # ports, in the schematic's order
    gain_label in_p metal3 [expr {-$in_x - 0.3}] $ring_bottom [expr {-$in_x + 0.3}] [expr {$ring_bottom + 0.4}] 1
    gain_label in_n metal3 [expr {$in_x - 0.3}] $ring_bottom [expr {$in_x + 0.3}] [expr {$ring_bottom + 0.4}] 2
    gain_label tank_p metal4 -1.0 [expr {$top - 0.4}] 1.0 $top 3
    gain_label tank_n metal4 [expr {-$bus_n_half}] [expr {$top - 0.4}] [expr {-$bus_p_half - 0.4}] $top 4
    gain_label ibias metal2 -0.5 [expr {$ibias_y - 0.2}] 0.5 [expr {$ibias_y + 0.2}] 5
    gain_label vdd metal4 [expr {$rx - 0.3}] [expr {$vy + 0.2}] [expr {$rx + 0.5}] [expr {$vy + 0.6}] 6
    gain_label vss metal3 -0.6 [expr {$ring_bottom + 0.14}] 0.6 [expr {$ring_bottom + 0.66}] 7

    select top cell
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_gain.gds
    cd $here
}

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_gain_draw $outdir
quit -noprompt
