# LIMQA negative-gm cell, limqa_negm, from the kit's device generators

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

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_negm_draw $outdir
quit -noprompt
