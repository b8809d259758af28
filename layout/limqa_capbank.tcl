# LIMQA capacitor bank, limqa_capbank, from the kit's device generators

# fixed MIM side (W = L), the same as xfixed_p and xfixed_n in the schematic
set capbank_fixed_side 12.76

namespace eval capbank {
    variable unit_side 4.77
    # MIM side per bit, as in the schematic
    variable mim_side {4.78 4.78 4.78 4.77}
    variable pitch 5.65
    # switch width per bit, as in the schematic
    variable switch_width {10.5 11.5 13 15.7}
    # slot order from left to right, common centroid about slot 7.5, with the channel in slot 8
    variable slots {3 2 3 2 3 1 3 0 - 3 1 3 2 3 2 3}
    # each bit's bias resistors sit under the gap after this slot, so its node lines drop straight down
    variable drops {6 4 2 0}
    # bias segment length per bit, as in the schematic
    variable bias_length {43.2 25.2 16.25 7.25}
    variable level_width 8.0
}

proc capbank::um {value} {
    return "[format %.3f $value]um"
}

proc capbank::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc capbank::pin {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.2 0 0 0 c $layer
}

# device centred at x y, rotated clockwise by the given angle
proc capbank::place {name x y angle device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# square pads keep every metal at least 0.03 um beyond the cut
proc capbank::via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc capbank::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc capbank::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal 4 riser from a MIM top plate at plate_y to a node line at y, two cuts at each via
proc capbank::stack {x y plate_y} {
    set toward [expr {$plate_y > $y ? 1 : -1}]
    rect metal4 [expr {$x - 0.5}] [expr {$y + 0.3 * $toward}] [expr {$x + 0.5}] $plate_y
    foreach dx {-0.26 0.26} {
        foreach dy {0.55 1.07} {
            via3 [expr {$x + $dx}] [expr {$y + $dy * $toward}]
        }
        via2 [expr {$x + $dx * 0.92}] $y
    }
    set near [expr {$y - 0.19 * $toward}]
    rect metal2 [expr {$x - 0.43}] [expr {$y - 0.19}] [expr {$x + 0.43}] [expr {$y + 0.19}]
    set far [expr {$y + 1.27 * $toward}]
    rect metal3 [expr {$x - 0.46}] [expr {min($near, $far)}] [expr {$x + 0.46}] [expr {max($near, $far)}]
}

# substrate or well tap strip on local interconnect
proc capbank::tap {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect $contact [expr {$x0 + 0.7}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    # one contact up to metal 1 at the left end
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x0 + 0.37}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.11}] [expr {$y - 0.18}] [expr {$x0 + 0.47}] [expr {$y + 0.18}]
    return [expr {$x0 + 0.29}]
}

# vertical substrate tap beside the switches, with its contact up to metal 1 at the top
proc capbank::post {x y0 y1} {
    rect psd [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect li [expr {$x - 0.17}] [expr {$y0 + 0.1}] [expr {$x + 0.17}] [expr {$y1 - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.7}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.37}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.47}] [expr {$x + 0.15}] [expr {$y1 - 0.11}]
}

# line on metal 2 across a list of x positions
proc capbank::line {y xs} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
}

# the gate pads of the generated transistors are below the metal 1 minimum area alone
proc capbank::pad {x y direction} {
    if {$direction > 0} {
        rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.4}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.4}] [expr {$x + 0.145}] $y
    }
}

# inverter-like pair: p above or below n, gates and drains joined on metal 1
proc capbank::pair {x p_y n_y p_width n_width {n_source_y ""}} {
    set p_half [expr {$p_width / 2.0}]
    set n_half [expr {$n_width / 2.0}]
    # gate strap between the facing pads
    if {$p_y > $n_y} {
        rect metal1 [expr {$x - 0.145}] [expr {$n_y + $n_half + 0.16}] [expr {$x + 0.145}] [expr {$p_y - $p_half - 0.16}]
        pad $x [expr {$p_y + $p_half + 0.39}] 1
        pad $x [expr {$n_y - $n_half - 0.39}] -1
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$p_y + $p_half + 0.16}] [expr {$x + 0.145}] [expr {$n_y - $n_half - 0.16}]
        pad $x [expr {$p_y - $p_half - 0.39}] -1
        pad $x [expr {$n_y + $n_half + 0.39}] 1
    }
    # drains on the right
    foreach y [list $p_y $n_y] {
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.15}] [expr {$x + 0.9}] [expr {$y + 0.15}]
    }
    rect metal1 [expr {$x + 0.6}] [expr {min($p_y, $n_y) - 0.15}] [expr {$x + 0.9}] [expr {max($p_y, $n_y) + 0.15}]
    # sources to the supply lines on the left, or the n source down to a line of its own
    foreach y [list $p_y $n_y] {
        rect metal1 [expr {$x - 0.9}] [expr {$y - 0.15}] [expr {$x - 0.105}] [expr {$y + 0.15}]
    }
    via1 [expr {$x - 0.75}] $p_y
    if {$n_source_y eq ""} {
        via1 [expr {$x - 0.75}] $n_y
    } else {
        rect metal1 [expr {$x - 0.9}] [expr {min($n_y, $n_source_y) - 0.15}] [expr {$x - 0.6}] [expr {max($n_y, $n_source_y) + 0.15}]
        via1 [expr {$x - 0.75}] $n_source_y
    }
}

proc limqa_capbank_draw {outdir fixed_side} {
    namespace upvar ::capbank unit_side unit_side mim_side mim_side pitch pitch switch_width switch_width \
        slots slots drops drops bias_length bias_length level_width level_width
    load limqa_capbank -force
    snap internal

    # band rows
    for {set bit 0} {$bit < 4} {incr bit} {
        set y_a($bit) [expr {0.5 + $bit}]
        set y_b($bit) [expr {-0.5 - $bit}]
        set y_g($bit) [expr {7.2 + 0.7 * $bit}]
        set x_drop($bit) [expr {[lindex $drops $bit] * $pitch + $pitch / 2.0}]
        set xs_a($bit) [list [expr {$x_drop($bit) - 0.415}]]
        set xs_b($bit) [list [expr {$x_drop($bit) + 0.415}]]
        set xs_g($bit) {}
    }
    set unit_half [expr {$unit_side / 2.0 + 0.93}]
    set mim_y [expr {10.2 + $unit_half}]
    set x_channel [expr {8 * $pitch}]
    set y_tap 5.7
    set shields {0 1 2 3 -1 -2 -3}

    # unit slots
    set index 0
    foreach bit $slots {
        set x [expr {$index * $pitch}]
        incr index
        if {$bit eq "-"} {
            continue
        }
        # Each switch is two devices of half the width side by side, node a on the outer strips
        # and node b on the inner ones. A single long finger extracts with its diffusion as a
        # ladder to one terminal, some 100 ohm at 15.7 um, which is most of the on loss.
        set width [expr {[lindex $switch_width $bit] / 2.0}]
        set half [expr {$width / 2.0}]

        # MIMs with their top plates toward the switch
        set mim [lindex $mim_side $bit]
        capbank::place mim_a$index $x $mim_y 270 sky130_fd_pr__cap_mim_m3_1 w $mim l $mim
        capbank::place mim_b$index $x [expr {-$mim_y}] 90 sky130_fd_pr__cap_mim_m3_1 w $mim l $mim
        foreach side {-1 1} {
            set device [expr {$x + 0.55 * $side}]
            capbank::place switch$index[expr {$side < 0 ? "l" : "r"}] $device 0 0 sky130_fd_pr__nfet_01v8 \
                w $width l 0.15 nf 1 guard 0 viasrc 100 viadrn 100
            capbank::via1 [expr {$x + 0.77 * $side}] $y_a($bit)
            capbank::via1 [expr {$x + 0.33 * $side}] $y_b($bit)
            capbank::rect metal1 [expr {$device - 0.15}] [expr {$half + 0.16}] [expr {$device + 0.15}] [expr {$y_g($bit) + 0.18}]
            capbank::via1 $device $y_g($bit)
            capbank::pad $device [expr {-$half - 0.39}] -1
            lappend xs_g($bit) $device
        }

        # top plates down to the node lines, through via pairs beside the switch
        capbank::stack [expr {$x - 1.24}] $y_a($bit) 11.0
        capbank::stack [expr {$x + 1.24}] $y_b($bit) -11.0

        lappend xs_a($bit) [expr {$x - 1.6}] [expr {$x + 0.77}]
        lappend xs_b($bit) [expr {$x - 0.33}] [expr {$x + 1.6}]
    }

    # bottom plates of each MIM row joined into one sheet
    set sheet_x0 [expr {-$unit_side / 2.0 - 0.2}]
    set sheet_x1 [expr {15 * $pitch - $sheet_x0}]
    capbank::rect metal3 $sheet_x0 [expr {$mim_y - $unit_half}] $sheet_x1 [expr {$mim_y + $unit_half}]
    capbank::rect metal3 $sheet_x0 [expr {-$mim_y - $unit_half}] $sheet_x1 [expr {-$mim_y + $unit_half}]

    # fixed MIMs at both ends, each bottom-plate strip facing the bus it belongs to
    # A strip facing the array fed its whole plate through a 0.48 um strap (about 1 ohm).
    # Turned a quarter, the strip and the plate each meet their bus over the full width.
    set fixed_half_x [expr {$fixed_side / 2.0 + 0.2}]
    set strap_x [expr {$fixed_side / 2.0 - 0.2}]
    set x_left [expr {$sheet_x0 - 2.2 - $fixed_half_x}]
    set x_right [expr {15 * $pitch - $x_left}]
    set strip_top [expr {$mim_y + $unit_half - 0.02}]
    set bus_edge [expr {$strip_top - 0.4}]
    capbank::place fixed_p $x_left 0 90 sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side
    capbank::place fixed_n $x_right 0 270 sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side
    foreach {x direction} [list $x_left 1 $x_right -1] {
        set plate_edge [expr {($fixed_side / 2.0 - 0.66) * $direction}]
        set strip_edge [expr {-($fixed_side / 2.0 + 0.45) * $direction}]
        capbank::rect metal4 [expr {$x - $strap_x}] [expr {min($plate_edge, $bus_edge * $direction)}] \
            [expr {$x + $strap_x}] [expr {max($plate_edge, $bus_edge * $direction)}]
        capbank::rect metal4 [expr {$x - $strap_x}] [expr {min($strip_edge, -$bus_edge * $direction)}] \
            [expr {$x + $strap_x}] [expr {max($strip_edge, -$bus_edge * $direction)}]
    }

    # tank buses on metal 4 and metal 5, labelled at the middle where the route lands
    # The far fixed MIM sits 53 um from the label, and every ohm in its feed costs 27 uS.
    set west [expr {$x_left - $fixed_half_x}]
    set east [expr {$x_right + $fixed_half_x}]
    set middle [expr {7.5 * $pitch}]
    foreach {net side} {tank_p 1 tank_n -1} {
        set inner [expr {($strip_top - 0.48) * $side}]
        set outer [expr {($strip_top + 3.3) * $side}]
        capbank::rect metal4 $west [expr {min($inner, $outer)}] $east [expr {max($inner, $outer)}]
        set inner [expr {($strip_top - 0.6) * $side}]
        set outer [expr {($strip_top + 8.0) * $side}]
        capbank::rect metal5 $west [expr {min($inner, $outer)}] $east [expr {max($inner, $outer)}]
        for {set x [expr {$west + 1.2}]} {$x < $east - 1.2} {set x [expr {$x + 2.0}]} {
            foreach row {0.8 2.4} {
                set y [expr {($strip_top + $row) * $side}]
                capbank::rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
            }
        }
        set y [expr {($strip_top + 4.0) * $side}]
        capbank::pin $net metal5 [expr {$middle - 1.0}] [expr {$y - 1.0}] [expr {$middle + 1.0}] [expr {$y + 1.0}]
    }

    # routing rows under the array
    set bar_top -20.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set y_level($bit) [expr {$bar_top - 0.6 - 0.5 * $bit}]
        set y_gate($bit) [expr {$bar_top - 2.7 - 0.6 * $bit}]
        set xs_level($bit) {}
        set xs_gate($bit) {}
    }
    set y_vss [expr {$bar_top - 5.1}]

    # gate risers down the channel, and one vss riser tied to every shield it crosses
    set k 0
    foreach net {vss gate0 gate1 gate2 gate3} {
        set x [expr {$x_channel - 1.5 + 0.6 * $k}]
        incr k
        if {$net eq "vss"} {
            set x_shield $x
            capbank::rect metal1 [expr {$x - 0.1}] [expr {$y_vss - 0.1}] [expr {$x + 0.1}] [expr {$y_tap + 0.1}]
            foreach y [concat $y_tap $shields $y_vss] {
                capbank::via1 $x $y
            }
            continue
        }
        set bit [string index $net end]
        capbank::rect metal1 [expr {$x - 0.1}] [expr {$y_gate($bit) - 0.1}] [expr {$x + 0.1}] [expr {$y_g($bit) + 0.1}]
        capbank::via1 $x $y_g($bit)
        capbank::via1 $x $y_gate($bit)
        lappend xs_g($bit) $x
        lappend xs_gate($bit) $x
    }

    # node drops beside the tap after the drop slot, straight onto the bias resistors
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$x_drop($bit) - 0.415}]
        capbank::rect metal1 [expr {$x - 0.1}] [expr {$bar_top - 0.3}] [expr {$x + 0.1}] [expr {$y_a($bit) + 0.1}]
        capbank::via1 $x $y_a($bit)
        set x [expr {$x_drop($bit) + 0.415}]
        capbank::rect metal1 [expr {$x - 0.1}] [expr {$bar_top - 0.3}] [expr {$x + 0.1}] [expr {$y_b($bit) + 0.1}]
        capbank::via1 $x $y_b($bit)
        capbank::line $y_a($bit) $xs_a($bit)
        capbank::line $y_b($bit) $xs_b($bit)
        capbank::line $y_g($bit) $xs_g($bit)
    }

    # substrate taps between the slots, on the vss line over the node lines
    set xs_tap [list $x_shield]
    for {set index 0} {$index < 16} {incr index} {
        set x [expr {$index * $pitch + $pitch / 2.0}]
        if {$index == 7 || $index == 8 || $index == 15} {
            continue
        }
        capbank::post $x -4.8 [expr {$y_tap + 0.3}]
        capbank::rect metal1 [expr {$x - 0.15}] [expr {$y_tap - 0.2}] [expr {$x + 0.15}] [expr {$y_tap + 0.2}]
        capbank::via1 $x $y_tap
    }

    # vss strips between neighbouring top plates, which would otherwise couple bits the same way
    set plate_top [expr {$mim_y - $unit_half + $unit_side + 0.005}]
    for {set index -1} {$index < 16} {incr index} {
        set x [expr {$index * $pitch + $pitch / 2.0}]
        # stacks lean toward the channel, away from the fixed MIMs
        set side [expr {$index < 7 ? 1 : -1}]
        set x_top [expr {$x + $side * 0.6}]
        set x_bottom [expr {$x + ($index < 7 ? 0.9 : -0.6)}]
        capbank::rect metal4 [expr {$x - 0.15}] [expr {$y_tap + 0.35}] [expr {$x + 0.15}] [expr {$plate_top + 0.3}]
        capbank::via3 $x [expr {$y_tap + 0.55}]
        capbank::rect metal3 [expr {min($x, $x_top) - 0.2}] [expr {$y_tap - 0.19}] [expr {max($x, $x_top) + 0.2}] [expr {$y_tap + 0.75}]
        capbank::via2 $x_top $y_tap
        capbank::rect metal4 [expr {$x - 0.15}] [expr {-$plate_top - 0.3}] [expr {$x + 0.15}] [expr {-3.0 - 0.35}]
        capbank::via3 $x [expr {-3.0 - 0.55}]
        capbank::rect metal3 [expr {min($x, $x_bottom) - 0.2}] [expr {-3.0 - 0.75}] [expr {max($x, $x_bottom) + 0.2}] [expr {-3.0 + 0.19}]
        capbank::via2 $x_bottom -3.0
        lappend xs_tap $x $x_top
    }
    capbank::line $y_tap $xs_tap
    # Node lines of different bits must not face each other. An on bit's quiet line would load an
    # off bit's swinging one and the steps would stop adding up, so vss lines run between them.
    foreach y $shields {
        capbank::line $y [list [expr {-$pitch / 2.0}] [expr {15.5 * $pitch}]]
    }

    # bias resistors, twelve segments a bit
    # The node a chain runs left and the node b chain right from the middle pair, where the drops
    # land. Their outer ends meet at the level node.
    set bar_pitch 0.83
    for {set bit 0} {$bit < 4} {incr bit} {
        set center $x_drop($bit)
        set length [lindex $bias_length $bit]
        set bar_half [expr {$length / 2.0 + 2.05}]
        set bar_y [expr {$bar_top - $bar_half}]
        capbank::place bias$bit $center $bar_y 0 sky130_fd_pr__res_high_po_0p35 l $length nx 12 guard 0
        for {set j 0} {$j < 12} {incr j} {
            set bar_x($j) [expr {$center + ($j - 5.5) * $bar_pitch}]
        }
        foreach j {0 2 4 6 8 10} {
            capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$bar_y - $bar_half}] [expr {$bar_x([expr {$j + 1}]) + 0.125}] [expr {$bar_y - $bar_half + 0.5}]
        }
        foreach j {1 3 7 9} {
            capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$bar_top - 0.5}] [expr {$bar_x([expr {$j + 1}]) + 0.125}] $bar_top
        }
        capbank::via1 $bar_x(0) $y_level($bit)
        capbank::via1 $bar_x(11) $y_level($bit)
        lappend xs_level($bit) $bar_x(0) $bar_x(11)
    }

    # control logic right of the channel, a buffer, driver and level pair a bit
    set logic_x 50.0
    set logic_y [expr {$y_vss - 1.3}]
    set p_row [expr {$logic_y - 2.0}]
    set n_row [expr {$logic_y - 5.8}]
    # the level PMOS keeps its top edge and grows downward
    set level_drop [expr {$level_width - 0.84}]
    set level_row [expr {$logic_y - 9.2 - $level_drop / 2.0}]
    set foot_row [expr {$n_row - 0.8}]
    set logic_end [expr {$logic_x + 36.0}]
    capbank::rect nwell [expr {$logic_x - 1.2}] [expr {$p_row - 1.2}] $logic_end [expr {$logic_y + 0.5}]
    capbank::rect nwell [expr {$logic_x - 1.2}] [expr {$logic_y - 11.8 - $level_drop}] $logic_end [expr {$logic_y - 8.0}]
    set vdd_x [capbank::tap n [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] $logic_y]
    set vss_x [capbank::tap p [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] [expr {$logic_y - 7.3}]]
    set well_y [expr {$logic_y - 11.3 - $level_drop}]
    set well_x [capbank::tap n [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] $well_y]
    capbank::via1 $vdd_x $logic_y
    capbank::rect metal1 [expr {$vss_x - 0.15}] [expr {$logic_y - 7.3}] [expr {$vss_x + 0.15}] $n_row
    capbank::via1 $vss_x $n_row
    capbank::rect metal1 [expr {$well_x - 0.15}] $well_y [expr {$well_x + 0.15}] $level_row
    capbank::via1 $well_x $level_row
    for {set bit 0} {$bit < 4} {incr bit} {
        set base [expr {$logic_x + 9.0 * $bit}]
        set x_buffer [expr {$base + 1.0}]
        set x_driver [expr {$base + 4.0}]
        set x_level [expr {$base + 7.0}]
        capbank::place buffer_p$bit $x_buffer $p_row 0 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0
        capbank::place buffer_n$bit $x_buffer $n_row 0 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
        capbank::place driver_p$bit $x_driver $p_row 0 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0
        capbank::place driver_n$bit $x_driver $n_row 0 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
        capbank::place level_n$bit $x_level $n_row 0 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
        capbank::place level_p$bit $x_level $level_row 0 sky130_fd_pr__pfet_01v8_lvt w $level_width l 0.35 nf 1 guard 0
        capbank::pair $x_buffer $p_row $n_row 0.84 0.42 $foot_row
        capbank::pair $x_driver $p_row $n_row 0.84 0.42
        capbank::pair $x_level $level_row $n_row $level_width 0.42
        # the LVT source strip sits further out, so the stub is as tall as the via pad
        capbank::rect metal1 [expr {$x_level - 0.93}] [expr {$level_row - 0.18}] [expr {$x_level - 0.3}] [expr {$level_row + 0.18}]

        # buffer output to the driver gate, driver output to the level gate
        set y [expr {$logic_y - 3.9}]
        capbank::rect metal1 [expr {$x_buffer + 0.6}] [expr {$y - 0.15}] [expr {$x_driver + 0.145}] [expr {$y + 0.15}]
        set y [expr {$logic_y - 4.4}]
        capbank::rect metal1 [expr {$x_driver + 0.6}] [expr {$y - 0.15}] [expr {$x_level + 0.145}] [expr {$y + 0.15}]
        capbank::rect metal1 [expr {$x_level - 0.145}] [expr {$n_row + 0.5}] [expr {$x_level + 0.145}] [expr {$y + 0.15}]

        # gate and level outputs up to the routing rows
        foreach {kind x top y_row} [list gate $x_driver $p_row $y_gate($bit) level $x_level $n_row $y_level($bit)] {
            capbank::rect metal1 [expr {$x + 0.6}] $top [expr {$x + 0.9}] [expr {$y_row + 0.1}]
            capbank::via1 [expr {$x + 0.75}] $y_row
            lappend xs_$kind\($bit) [expr {$x + 0.75}]
        }
        capbank::pin cap$bit metal1 [expr {$x_buffer - 0.145}] [expr {$n_row + 1.0}] [expr {$x_buffer + 0.145}] [expr {$p_row - 1.0}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        capbank::line $y_level($bit) $xs_level($bit)
        capbank::line $y_gate($bit) $xs_gate($bit)
    }

    # channel vss down to the logic's vss, beside the taps at the logic's left end
    set x [expr {$logic_x - 1.6}]
    capbank::rect metal1 [expr {$x - 0.15}] $n_row [expr {$x + 0.15}] $y_vss
    capbank::via1 $x $n_row
    capbank::via1 $x $y_vss
    capbank::line $y_vss [list $x_shield $x]

    # ladder of twenty segments right of the logic, from vdd at the first bar to vss at the last
    set ladder_top [expr {$logic_y - 0.5}]
    set ladder_y [expr {$ladder_top - 28.8}]
    set ladder_x [expr {$logic_end + 2.2 + 9.5 * $bar_pitch}]
    capbank::place ladder $ladder_x $ladder_y 0 sky130_fd_pr__res_high_po_0p35 l 53.5 nx 20 guard 0
    for {set j 0} {$j < 20} {incr j} {
        set bar_x($j) [expr {$ladder_x + ($j - 9.5) * $bar_pitch}]
    }
    foreach j {0 2 4 6 8 10 12 14 16 18} {
        capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$ladder_y - 28.8}] [expr {$bar_x([expr {$j + 1}]) + 0.125}] [expr {$ladder_y - 28.3}]
    }
    foreach j {1 3 5 7 9 11 13 15 17} {
        capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$ladder_top - 0.5}] [expr {$bar_x([expr {$j + 1}]) + 0.125}] $ladder_top
    }
    # vdd at the first top end
    capbank::rect metal1 [expr {$bar_x(0) - 0.125}] [expr {$ladder_top - 0.3}] [expr {$bar_x(0) + 0.125}] [expr {$logic_y + 0.1}]
    capbank::via1 $bar_x(0) $logic_y
    capbank::line $logic_y [list $vdd_x $bar_x(0)]
    capbank::pin vdd metal2 [expr {$vdd_x - 0.1}] [expr {$logic_y - 0.1}] [expr {$vdd_x + 0.1}] [expr {$logic_y + 0.1}]
    # rail from the first bottom link, with its via below the top ends
    set x [expr {($bar_x(0) + $bar_x(1)) / 2.0}]
    set y [expr {$ladder_top - 2.6}]
    set jog [expr {$logic_end + 0.9}]
    capbank::rect metal1 [expr {$x - 0.125}] [expr {$ladder_y - 28.8}] [expr {$x + 0.125}] [expr {$y + 0.1}]
    capbank::via1 $x $y
    capbank::line $y [list $jog $x]
    capbank::rect metal2 [expr {$jog - 0.15}] $y [expr {$jog + 0.15}] $p_row
    capbank::line $p_row [list [expr {$logic_x - 0.5}] $jog]
    # vss at the last top end, down beside the ladder
    set x [expr {$bar_x(19) + 0.6}]
    capbank::rect metal1 [expr {$bar_x(19) - 0.125}] [expr {$ladder_top - 0.3}] [expr {$x + 0.125}] $ladder_top
    capbank::rect metal1 [expr {$x - 0.125}] [expr {$n_row - 0.1}] [expr {$x + 0.125}] $ladder_top
    capbank::via1 $x $n_row
    capbank::line $n_row [list [expr {$logic_x - 1.6}] $x]
    # foot from the link before the last bar
    set x [expr {($bar_x(18) + $bar_x(19)) / 2.0}]
    capbank::rect metal1 [expr {$x - 0.125}] [expr {$ladder_y - 28.8}] [expr {$x + 0.125}] [expr {$foot_row + 0.1}]
    capbank::via1 $x $foot_row
    capbank::line $foot_row [list [expr {$logic_x + 0.25}] $x]
    capbank::pin vss metal2 [expr {$vss_x - 0.1}] [expr {$n_row - 0.1}] [expr {$vss_x + 0.1}] [expr {$n_row + 0.1}]

    # off level follower and its replica string under the logic, with a substrate tap above them
    set tap_y [expr {$well_y - 1.45}]
    set device_y [expr {$well_y - 6.75}]
    set y_vdd [expr {$well_y - 12.15}]
    set y_follow [expr {$well_y - 12.75}]
    set y_foot [expr {$well_y - 13.35}]
    set y_off [expr {$well_y - 13.95}]
    set y_ground [expr {$well_y - 14.55}]
    set string_top [expr {$well_y - 15.35}]
    set x_follower [expr {$logic_x + 3.0}]
    set x_upper [expr {$logic_x + 6.5}]
    set x_lower [expr {$logic_x + 9.5}]
    set x_riser [expr {$logic_x + 29.5}]
    set x_vdd_drop [expr {$logic_end - 0.2}]
    set x_vss_drop [expr {$logic_end - 1.1}]
    set tap_x [capbank::tap p $logic_x [expr {$logic_x + 12.0}] $tap_y]
    capbank::rect metal1 [expr {$tap_x - 0.15}] [expr {$y_ground - 0.18}] [expr {$tap_x + 0.15}] $tap_y
    capbank::via1 $tap_x $y_ground

    foreach {name x width} [list follower $x_follower 8.0 replica_upper $x_upper 1.0 replica_lower $x_lower 1.0] {
        capbank::place $name $x $device_y 0 sky130_fd_pr__nfet_01v8_lvt w $width l 0.5 nf 1 guard 0
        set half [expr {$width / 2.0}]
        capbank::pad $x [expr {$device_y + $half + 0.39}] 1
        capbank::pad $x [expr {$device_y - $half - 0.39}] -1
        # source and drain stubs out to x -/+ 0.9
        foreach side {-1 1} {
            capbank::rect metal1 [expr {$x + ($side < 0 ? -1.05 : 0.3)}] [expr {$device_y - 0.15}] \
                [expr {$x + ($side < 0 ? -0.3 : 1.05)}] [expr {$device_y + 0.15}]
        }
    }
    # follower: drain on vdd, gate on the string, source on the off level
    set bottom [expr {$device_y - 4.0 - 0.79}]
    capbank::rect metal1 [expr {$x_follower - 0.145}] [expr {$y_follow - 0.18}] [expr {$x_follower + 0.145}] $bottom
    capbank::via1 $x_follower $y_follow
    capbank::rect metal1 [expr {$x_follower + 0.75}] [expr {$y_vdd - 0.18}] [expr {$x_follower + 1.05}] $device_y
    capbank::via1 [expr {$x_follower + 0.9}] $y_vdd
    capbank::rect metal1 [expr {$x_follower - 1.05}] [expr {$y_off - 0.18}] [expr {$x_follower - 0.75}] $device_y
    capbank::via1 [expr {$x_follower - 0.9}] $y_off
    # replicas: each gate joins its drain, the upper source meets the lower drain
    set bottom [expr {$device_y - 0.5 - 0.79}]
    foreach x [list $x_upper $x_lower] {
        capbank::rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 1.05}] [expr {$bottom + 0.4}]
        capbank::rect metal1 [expr {$x + 0.75}] $bottom [expr {$x + 1.05}] [expr {$device_y + 0.15}]
    }
    capbank::rect metal1 [expr {$x_upper + 0.75}] [expr {$y_follow - 0.18}] [expr {$x_upper + 1.05}] $bottom
    capbank::via1 [expr {$x_upper + 0.9}] $y_follow
    capbank::via1 [expr {$x_upper - 0.9}] $device_y
    capbank::via1 [expr {$x_lower + 0.9}] $device_y
    capbank::line $device_y [list [expr {$x_upper - 0.9}] [expr {$x_lower + 0.9}]]
    capbank::rect metal1 [expr {$x_lower - 1.05}] [expr {$y_foot - 0.18}] [expr {$x_lower - 0.75}] $device_y
    capbank::via1 [expr {$x_lower - 0.9}] $y_foot

    # replica string and follower sink, 34 bars in three serpentines with every end at the top:
    # vdd to the follower gate (12), replica foot to vss (12), off level to vss (10)
    set string_half [expr {20.0 / 2.0 + 2.05}]
    set string_y [expr {$string_top - $string_half}]
    set string_x [expr {$logic_x + 4.5 + 16.5 * $bar_pitch}]
    capbank::place string $string_x $string_y 0 sky130_fd_pr__res_high_po_0p35 l 20 nx 34 guard 0
    for {set j 0} {$j < 34} {incr j} {
        set bar_x($j) [expr {$logic_x + 4.5 + $j * $bar_pitch}]
    }
    foreach {first last} {0 11 12 23 24 33} {
        for {set j $first} {$j < $last} {incr j} {
            if {($j - $first) % 2 == 0} {
                set y0 [expr {$string_y - $string_half}]
            } else {
                set y0 [expr {$string_top - 0.5}]
            }
            capbank::rect metal1 [expr {$bar_x($j) - 0.125}] $y0 [expr {$bar_x([expr {$j + 1}]) + 0.125}] [expr {$y0 + 0.5}]
        }
    }
    foreach {j y} [list 0 $y_vdd 11 $y_follow 12 $y_foot 23 $y_ground 24 $y_off 33 $y_ground] {
        capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$string_top - 0.3}] [expr {$bar_x($j) + 0.125}] [expr {$y + 0.1}]
        capbank::via1 $bar_x($j) $y
    }

    # the lines, with vdd and vss brought down on metal 3 from the logic's own lines
    capbank::line $y_vdd [list [expr {$x_follower + 0.9}] $x_vdd_drop]
    capbank::line $y_follow [list $x_follower $bar_x(11)]
    capbank::line $y_foot [list [expr {$x_lower - 0.9}] $bar_x(12)]
    capbank::line $y_off [list [expr {$x_follower - 0.9}] $x_riser]
    capbank::line $y_ground [list $tap_x $x_vss_drop]
    foreach {x y_top y_bottom} [list $x_vdd_drop $logic_y $y_vdd $x_vss_drop $n_row $y_ground] {
        capbank::rect metal3 [expr {$x - 0.2}] [expr {$y_bottom - 0.19}] [expr {$x + 0.2}] [expr {$y_top + 0.19}]
        capbank::via2 $x $y_top
        capbank::via2 $x $y_bottom
    }
    # off level up to the level PMOS sources and their well
    capbank::rect metal1 [expr {$x_riser - 0.15}] [expr {$y_off - 0.18}] [expr {$x_riser + 0.15}] [expr {$level_row + 0.18}]
    capbank::via1 $x_riser $level_row
    capbank::via1 $x_riser $y_off
    capbank::line $level_row [list $well_x $x_riser [expr {$logic_x + 9.0 * 3 + 6.25}]]

    select top cell
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_capbank.gds
    cd $here
}

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_capbank_draw $outdir $capbank_fixed_side
quit -noprompt
