# LIMQA drawn blocks, limqa_negm and limqa_capbank, from the kit's device generators

# negative-gm cell: rows of kit nfets on straight m2 and m3 tracks, joined by m3 buses
set negm_pitch 0.7
set negm_gap 0.3

proc negm_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc negm_paint {layer x0 y0 x1 y1} {
    negm_box $x0 $y0 $x1 $y1
    paint $layer
}

# via1 from a vertical m1 stub onto an m2 track; side pushes the pad away from a close neighbour
proc negm_via1 {x y side} {
    set inner 0.055
    set outer 0.09
    if {$side eq "left"} {
        negm_paint m1 [expr {$x - 0.13 - $outer}] [expr {$y - 0.22}] [expr {$x + 0.13 + $inner}] [expr {$y + 0.22}]
    } elseif {$side eq "right"} {
        negm_paint m1 [expr {$x - 0.13 - $inner}] [expr {$y - 0.22}] [expr {$x + 0.13 + $outer}] [expr {$y + 0.22}]
    } else {
        negm_paint m1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
    negm_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The tank nets run on m3, which sits higher over the substrate, so their stubs stack a via2
proc negm_stub_via {net x y side} {
    negm_via1 $x $y $side
    if {$net in {tank_p tank_n}} {
        negm_paint m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        negm_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# substrate tap column
proc negm_tap {x y height} {
    negm_paint psubdiff $x $y [expr {$x + 0.6}] [expr {$y + $height}]
    negm_paint psc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y + $height - 0.2}]
    negm_paint li [expr {$x + 0.15}] [expr {$y + 0.1}] [expr {$x + 0.45}] [expr {$y + $height - 0.1}]
    negm_paint mcon [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y + $height - 0.2}]
    negm_paint m1 [expr {$x + 0.14}] [expr {$y + 0.14}] [expr {$x + 0.46}] [expr {$y + $height - 0.14}]
}

# One row of devices on a common baseline, with source and drain tracks below and gate tracks
# above. An item is {tap} or {w l source drain gate}. Each track goes into negm_tracks as
# {net y first_stub last_stub}, and the row's top edge is returned.
proc negm_row {name x y items} {
    global negm_pitch negm_gap negm_tracks negm_count negm_right

    set below {}
    set above {}
    set height 0.5
    foreach item $items {
        if {[llength $item] == 1} {
            if {"vss" ni $below} { lappend below vss }
            continue
        }
        lassign $item w l source drain gate
        foreach net [list $source $drain] {
            if {$net ni $below} { lappend below $net }
        }
        if {$gate ni $above} { lappend above $gate }
        set height [expr {max($height, $w)}]
    }
    # a tank track sits nearest the devices, so the tank stubs stay short
    set below [lsort -dictionary $below]
    foreach net {tank_p tank_n} {
        if {$net in $below} {
            set below [concat [lsearch -all -inline -not -exact $below $net] $net]
        }
        if {$net in $above} {
            set above [concat $net [lsearch -all -inline -not -exact $above $net]]
        }
    }
    set track_y [dict create]
    set k 0
    foreach net $below {
        dict set track_y $net [expr {$y + 0.35 + $k*$negm_pitch}]
        incr k
    }
    set base [expr {$y + 0.35 + [llength $below]*$negm_pitch - 0.1}]
    set top [expr {$base + 0.13 + $height + 0.52}]
    set gate_y [dict create]
    set k 0
    foreach net $above {
        dict set gate_y $net [expr {$top + 0.3 + $k*$negm_pitch}]
        incr k
    }
    set left [dict create]
    set right [dict create]

    # devices and taps, left to right
    set cursor $x
    foreach item $items {
        if {[llength $item] == 1} {
            negm_tap $cursor [expr {$base + 0.13}] $height
            set stub [expr {$cursor + 0.3}]
            set track [dict get $track_y vss]
            negm_paint m1 [expr {$stub - 0.115}] [expr {$track - 0.1}] [expr {$stub + 0.115}] [expr {$base + 0.4}]
            negm_via1 $stub $track centre
            if {![dict exists $left vss]} { dict set left vss $stub }
            dict set right vss $stub
            set cursor [expr {$cursor + 0.6 + 0.5}]
            continue
        }
        lassign $item w l source drain gate
        incr negm_count
        negm_box $cursor $base $cursor $base
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_$negm_count w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viasrc 100 viadrn 100 viagate 100

        set pads [list $source [expr {$cursor + 0.145}] left \
                       $drain [expr {$cursor + 0.29 + $l + 0.145}] right]
        foreach {net stub side} $pads {
            set track [dict get $track_y $net]
            negm_paint m1 [expr {$stub - 0.115}] [expr {$track - 0.1}] [expr {$stub + 0.115}] [expr {$base + 0.3}]
            negm_stub_via $net $stub $track $side
            if {![dict exists $left $net]} { dict set left $net $stub }
            dict set right $net $stub
        }

        set stub [expr {$cursor + 0.29 + $l/2.0}]
        set pad_top [expr {$base + 0.13 + $w + 0.39}]
        set track [dict get $gate_y $gate]
        negm_paint m1 [expr {$stub - 0.115}] [expr {$pad_top - 0.1}] [expr {$stub + 0.115}] [expr {$track + 0.1}]
        negm_stub_via $gate $stub $track centre
        if {![dict exists $left "gate:$gate"]} { dict set left "gate:$gate" $stub }
        dict set right "gate:$gate" $stub

        set cursor [expr {$cursor + 0.58 + $l + $negm_gap}]
    }

    set negm_right [expr {max($negm_right, $cursor)}]
    foreach net $below {
        lappend negm_tracks [list $net [dict get $track_y $net] [dict get $left $net] [dict get $right $net]]
    }
    foreach net $above {
        lappend negm_tracks [list $net [dict get $gate_y $net] [dict get $left "gate:$net"] \
            [dict get $right "gate:$net"]]
    }
    return [expr {$top + 0.3 + [llength $above]*$negm_pitch}]
}

# Common-centroid order of a grid: point-symmetric pairs of places, nearest the centre first
proc negm_centroid_pairs {rows columns} {
    set pairs {}
    for {set r 0} {$r < $rows/2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set distance [expr {abs($r - ($rows - 1)/2.0) + abs($c - ($columns - 1)/2.0)}]
            lappend pairs [list $distance $r $c [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
        }
    }
    return [lsort -real -index 0 $pairs]
}

# slices placed on a grid, a pair of slices from the order for each pair of places
proc negm_centroid_grid {rows columns order} {
    set grid [dict create]
    set k 0
    foreach pair [negm_centroid_pairs $rows $columns] {
        lassign $pair distance r c rm cm
        lassign [lindex $order $k] first second
        dict set grid $r,$c $first
        dict set grid $rm,$cm $second
        incr k
    }
    return $grid
}

proc limqa_negm_draw {outdir} {
    global negm_tracks negm_count negm_right
    set negm_tracks {}
    set negm_count 0
    set negm_right 0

    load limqa_negm -force
    select top cell
    snap internal

    # slice of each pair of places, centre out; the odd place beside slice 0 takes a spare
    set order {{0 spare} {1 1} {2 2} {2 2} {3 3} {3 3} {3 3} {3 3}
               {4 4} {4 4} {4 4} {4 4} {4 4} {4 4} {4 4} {4 4}}

    # Pair array: 2 rows of 16 units, each unit's two devices stacked in one column. Every
    # device row holds one side only (rows p n n p), so a row needs one tank track for its
    # drains and one for its gates, and both sides share one centroid.
    set grid [negm_centroid_grid 2 16 $order]
    set dummy {1 0.35 vss vss vss}
    set pair_rows {}
    foreach {unit_row side} {0 p 0 n 1 n 1 p} {
        set items [list tap $dummy]
        for {set c 0} {$c < 16} {incr c} {
            set slice [dict get $grid $unit_row,$c]
            if {$slice eq "spare"} {
                lappend items $dummy
            } elseif {$side eq "p"} {
                lappend items [list 1 0.35 common$slice tank_p tank_n]
            } else {
                lappend items [list 1 0.35 common$slice tank_n tank_p]
            }
        }
        lappend items $dummy tap
        lappend pair_rows $items
    }

    # tails: two rows of 16 places around the array, the reference diode beside slice 0;
    # a tap at the middle keeps every device within the kit's 15 um of one
    set tail_grid [negm_centroid_grid 2 16 {{0 diode} {1 1} {2 2} {2 2} {3 3} {3 3} {3 3} {3 3}
                                            {4 4} {4 4} {4 4} {4 4} {4 4} {4 4} {4 4} {4 4}}]
    set tail_dummy {4.48 1 vss vss vss}
    set tail_rows {}
    for {set r 0} {$r < 2} {incr r} {
        set items [list tap $tail_dummy]
        for {set c 0} {$c < 16} {incr c} {
            if {$c == 8} { lappend items tap }
            set slice [dict get $tail_grid $r,$c]
            if {$slice eq "diode"} {
                lappend items {2 1 vss ibias ibias}
            } else {
                lappend items [list 4.48 1 vss sink$slice ibias]
            }
        }
        lappend items $tail_dummy tap
        lappend tail_rows $items
    }

    # cascodes and switches, one slice split into fingers of at most 4 um
    set cascode {{4 4} {4 3} {4 4} {4 2} {4 4} {4 3} {4 4} {2 1} {1 0}}
    set switch {{1.15 0} {2.3 1} {4.6 4} {4.6 3} {4.6 4} {4.6 2} {4.6 4} {4.6 3} {4.6 4}}
    set items [list tap]
    foreach finger $cascode {
        lassign $finger w slice
        lappend items [list $w 0.15 clamp$slice common$slice vdd]
    }
    foreach finger $switch {
        lassign $finger w slice
        lappend items [list $w 0.15 sink$slice clamp$slice tail$slice]
    }
    lappend items tap

    # rows bottom to top
    set y 0
    set y [negm_row switch 0 $y $items]
    set y [negm_row tail 0 $y [lindex $tail_rows 1]]
    foreach items $pair_rows {
        set y [negm_row pair 0 $y $items]
    }
    set y [negm_row tail 0 $y [lindex $tail_rows 0]]

    # m3 buses: tank_p left of the array and tank_n right of it, both on the array's own
    # m3 tracks, the rest right of the widest row on m2 tracks
    set buses {tank_p tank_n common0 common1 common2 common3 common4 vss ibias
               clamp0 clamp1 clamp2 clamp3 clamp4 sink0 sink1 sink2 sink3 sink4
               vdd tail0 tail1 tail2 tail3 tail4}
    set array_right 0
    foreach track $negm_tracks {
        if {[lindex $track 0] eq "tank_n"} {
            set array_right [expr {max($array_right, [lindex $track 3])}]
        }
    }
    set bus_x [dict create tank_p -1.0 tank_n [expr {$array_right + 1.0}]]
    set k 0
    foreach net [lrange $buses 2 end] {
        dict set bus_x $net [expr {$negm_right + 1.0 + $k*1.0}]
        incr k
    }
    set span [dict create]
    foreach track $negm_tracks {
        lassign $track net ty first last
        set bx [dict get $bus_x $net]
        if {$net eq "tank_p"} {
            negm_paint m3 [expr {$bx - 0.25}] [expr {$ty - 0.2}] [expr {$last + 0.22}] [expr {$ty + 0.2}]
        } elseif {$net eq "tank_n"} {
            negm_paint m3 [expr {$first - 0.22}] [expr {$ty - 0.2}] [expr {$bx + 0.25}] [expr {$ty + 0.2}]
        } else {
            negm_paint m2 [expr {$first - 0.25}] [expr {$ty - 0.2}] [expr {$bx + 0.3}] [expr {$ty + 0.2}]
            negm_paint via2 [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
        }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
        } else {
            dict set span $net [list $ty $ty]
        }
    }
    foreach net $buses {
        set bx [dict get $bus_x $net]
        lassign [dict get $span $net] low high
        negm_paint m3 [expr {$bx - 0.25}] [expr {$low - 0.3}] [expr {$bx + 0.25}] [expr {$high + 0.3}]
    }

    # ports on the buses, in the schematic's order
    set index 1
    foreach net {tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd vss} {
        set bx [dict get $bus_x $net]
        lassign [dict get $span $net] low high
        negm_box [expr {$bx - 0.25}] $low [expr {$bx + 0.25}] [expr {$low + 0.3}]
        label $net c metal3
        port make $index
        incr index
    }

    # write from inside the folder, because Magic renames a cell written under a path
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_negm.gds
    cd $here
}



# capacitor bank
# fixed MIM side (W = L), the same as xfixed_p and xfixed_n in the schematic
set capbank_fixed_side 13.36

namespace eval capbank {
    variable unit_side 4.77
    variable pitch 5.65
    # switch width per bit, as in the schematic
    variable switch_width {10 11.3 12.5 15.7}
    # slot order from left to right, common centroid about slot 7.5, with the channel in slot 8
    variable slots {3 2 3 2 3 1 3 0 - 3 1 3 2 3 2 3}
    # each bit's bias resistors sit under the gap after this slot, so its node lines drop straight down
    variable drops {6 4 2 0}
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
    namespace upvar ::capbank unit_side unit_side pitch pitch switch_width switch_width slots slots drops drops
    load limqa_capbank -force
    snap internal

    # band rows
    for {set bit 0} {$bit < 4} {incr bit} {
        set y_a($bit) [expr {1.2 + $bit}]
        set y_b($bit) [expr {-1.2 - $bit}]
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
    set shields {0 1.7 2.7 3.7 -1.7 -2.7 -3.7}

    # unit slots
    set index 0
    foreach bit $slots {
        set x [expr {$index * $pitch}]
        incr index
        if {$bit eq "-"} {
            continue
        }
        set width [lindex $switch_width $bit]
        set half [expr {$width / 2.0}]

        # MIMs with their top plates toward the switch
        capbank::place mim_a$index $x $mim_y 270 sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side
        capbank::place mim_b$index $x [expr {-$mim_y}] 90 sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side
        capbank::place switch$index $x 0 0 sky130_fd_pr__nfet_01v8 w $width l 0.15 nf 1 guard 0 viasrc +45 viadrn -45

        # top plates down to the node lines, through a stack beside the plate
        capbank::rect metal4 [expr {$x - 1.8}] [expr {$y_a($bit) + 0.3}] [expr {$x - 1.2}] 11.0
        capbank::via3 [expr {$x - 1.5}] [expr {$y_a($bit) + 0.5}]
        capbank::rect metal3 [expr {$x - 1.7}] [expr {$y_a($bit) - 0.19}] [expr {$x - 1.3}] [expr {$y_a($bit) + 0.7}]
        capbank::via2 [expr {$x - 1.5}] $y_a($bit)
        capbank::rect metal4 [expr {$x + 1.2}] -11.0 [expr {$x + 1.8}] [expr {$y_b($bit) - 0.3}]
        capbank::via3 [expr {$x + 1.5}] [expr {$y_b($bit) - 0.5}]
        capbank::rect metal3 [expr {$x + 1.3}] [expr {$y_b($bit) - 0.7}] [expr {$x + 1.7}] [expr {$y_b($bit) + 0.19}]
        capbank::via2 [expr {$x + 1.5}] $y_b($bit)

        # node a on the upper half of the left strip, node b on the lower half of the right one
        capbank::via1 [expr {$x - 0.25}] $y_a($bit)
        capbank::via1 [expr {$x + 0.25}] $y_b($bit)
        capbank::rect metal1 [expr {$x - 0.15}] [expr {$half + 0.16}] [expr {$x + 0.15}] [expr {$y_g($bit) + 0.18}]
        capbank::via1 $x $y_g($bit)
        capbank::pad $x [expr {-$half - 0.39}] -1

        lappend xs_a($bit) [expr {$x - 1.5}] [expr {$x - 0.25}]
        lappend xs_b($bit) [expr {$x + 0.25}] [expr {$x + 1.5}]
        lappend xs_g($bit) $x
    }

    # bottom plates of each MIM row joined into one sheet
    set sheet_x0 [expr {-$unit_side / 2.0 - 0.2}]
    set sheet_x1 [expr {15 * $pitch - $sheet_x0}]
    capbank::rect metal3 $sheet_x0 [expr {$mim_y - $unit_half}] $sheet_x1 [expr {$mim_y + $unit_half}]
    capbank::rect metal3 $sheet_x0 [expr {-$mim_y - $unit_half}] $sheet_x1 [expr {-$mim_y + $unit_half}]

    # fixed MIMs at both ends, strips toward the array
    set fixed_half_x [expr {$fixed_side / 2.0 + 0.93}]
    set fixed_half_y [expr {$fixed_side / 2.0 + 0.2}]
    set x_left [expr {$sheet_x0 - 1.5 - $fixed_half_x}]
    set x_right [expr {15 * $pitch - $x_left}]
    capbank::place fixed_p $x_left 0 0 sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side
    capbank::place fixed_n $x_right 0 180 sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side
    set plate_y [expr {$fixed_side / 2.0 - 0.5}]
    set strip_y [expr {$fixed_half_y - 0.06}]
    capbank::rect metal4 [expr {$x_left - 5}] $plate_y [expr {$x_left + 3}] 17.0
    capbank::rect metal4 [expr {$x_left + $fixed_half_x - 0.5}] -17.0 [expr {$x_left + $fixed_half_x - 0.02}] [expr {-$strip_y + 0.1}]
    capbank::rect metal4 [expr {$x_right - 3}] -17.0 [expr {$x_right + 5}] [expr {-$plate_y}]
    capbank::rect metal4 [expr {$x_right - $fixed_half_x + 0.02}] [expr {$strip_y - 0.1}] [expr {$x_right - $fixed_half_x + 0.5}] 17.0

    # tank buses over the bottom-plate strips
    set west [expr {$x_left - $fixed_half_x}]
    set east [expr {$x_right + $fixed_half_x}]
    set strip_top [expr {$mim_y + $unit_half - 0.02}]
    capbank::rect metal4 $west [expr {$strip_top - 0.48}] $east [expr {$strip_top + 1.5}]
    capbank::rect metal4 $west [expr {-$strip_top - 1.5}] $east [expr {-$strip_top + 0.48}]
    capbank::pin tank_p metal4 $west [expr {$strip_top - 0.48}] [expr {$west + 2}] [expr {$strip_top + 1.5}]
    capbank::pin tank_n metal4 $west [expr {-$strip_top - 1.5}] [expr {$west + 2}] [expr {-$strip_top + 0.48}]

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
        capbank::rect metal4 [expr {$x - 0.15}] [expr {-$plate_top - 0.3}] [expr {$x + 0.15}] [expr {-3.7 - 0.35}]
        capbank::via3 $x [expr {-3.7 - 0.55}]
        capbank::rect metal3 [expr {min($x, $x_bottom) - 0.2}] [expr {-3.7 - 0.75}] [expr {max($x, $x_bottom) + 0.2}] [expr {-3.7 + 0.19}]
        capbank::via2 $x_bottom -3.7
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
    set bar_y [expr {$bar_top - 28.8}]
    set bar_pitch 0.83
    for {set bit 0} {$bit < 4} {incr bit} {
        set center $x_drop($bit)
        capbank::place bias$bit $center $bar_y 0 sky130_fd_pr__res_high_po_0p35 l 53.5 nx 12 guard 0
        for {set j 0} {$j < 12} {incr j} {
            set bar_x($j) [expr {$center + ($j - 5.5) * $bar_pitch}]
        }
        foreach j {0 2 4 6 8 10} {
            capbank::rect metal1 [expr {$bar_x($j) - 0.125}] [expr {$bar_y - 28.8}] [expr {$bar_x([expr {$j + 1}]) + 0.125}] [expr {$bar_y - 28.3}]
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
    set level_row [expr {$logic_y - 9.2}]
    set foot_row [expr {$n_row - 0.8}]
    set logic_end [expr {$logic_x + 36.0}]
    capbank::rect nwell [expr {$logic_x - 1.2}] [expr {$p_row - 1.2}] $logic_end [expr {$logic_y + 0.5}]
    capbank::rect nwell [expr {$logic_x - 1.2}] [expr {$logic_y - 11.5}] $logic_end [expr {$logic_y - 8.0}]
    set vdd_x [capbank::tap n [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] $logic_y]
    set vss_x [capbank::tap p [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] [expr {$logic_y - 7.3}]]
    set well_x [capbank::tap n [expr {$logic_x - 0.9}] [expr {$logic_end - 0.5}] [expr {$logic_y - 11.0}]]
    capbank::via1 $vdd_x $logic_y
    capbank::rect metal1 [expr {$vss_x - 0.15}] [expr {$logic_y - 7.3}] [expr {$vss_x + 0.15}] $n_row
    capbank::via1 $vss_x $n_row
    capbank::rect metal1 [expr {$well_x - 0.15}] [expr {$logic_y - 11.0}] [expr {$well_x + 0.15}] $level_row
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
        capbank::place level_p$bit $x_level $level_row 0 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0
        capbank::pair $x_buffer $p_row $n_row 0.84 0.42 $foot_row
        capbank::pair $x_driver $p_row $n_row 0.84 0.42
        capbank::pair $x_level $level_row $n_row 0.84 0.42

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
    # off level from the link after ten bars
    set x [expr {($bar_x(9) + $bar_x(10)) / 2.0}]
    capbank::rect metal1 [expr {$x - 0.125}] [expr {$level_row - 0.1}] [expr {$x + 0.125}] [expr {$ladder_top - 0.3}]
    capbank::via1 $x $level_row
    capbank::line $level_row [list $well_x $x]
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

    select top cell
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_capbank.gds
    cd $here
}


set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_negm_draw $outdir
limqa_capbank_draw $outdir $capbank_fixed_side
quit -noprompt
