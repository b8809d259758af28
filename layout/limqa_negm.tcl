# LIMQA negative-gm cell, limqa_negm, from the kit's device generators

# rows of kit nfets on straight m2 and m3 tracks, joined by m3 buses
set negm_pitch 0.7
set negm_gap 0.3

proc negm_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc negm_paint {layer x0 y0 x1 y1} {
    negm_box $x0 $y0 $x1 $y1
    paint $layer
}

# Every via has two cuts for current. They are stacked along the stub, which keeps the pad
# as narrow as the stub, so it clears the stubs beside it.
proc negm_via1 {x y} {
    negm_paint m1 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    negm_paint m2 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    negm_paint via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}

proc negm_via2 {x y} {
    negm_paint m2 [expr {$x - 0.185}] [expr {$y - 0.34}] [expr {$x + 0.185}] [expr {$y + 0.34}]
    negm_paint m3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    negm_paint via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

# The tank nets run on m3, which sits higher over the substrate, so their stubs stack a via2
proc negm_stub_via {net x y} {
    negm_via1 $x $y
    if {$net in {tank_p tank_n}} {
        negm_via2 $x $y
    }
}

# substrate tap strip, a column in a row or a side of the ring
proc negm_tap_box {x0 y0 x1 y1} {
    negm_paint psubdiff $x0 $y0 $x1 $y1
    negm_paint psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    negm_paint li [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    negm_paint mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    negm_paint m1 [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
}

# One row of devices centred on a common line, with source and drain tracks below and gate
# tracks above. An item is {tap} or {w l source drain gate}. Below and above list the tracks
# from the bottom up ("-" keeps a place free), and left empty they take the row's own nets.
# Wide maps a net to a taller track. Each track goes into negm_tracks as
# {net y height first_stub last_stub}, the row's right edge into negm_row_right, and the
# row's top edge is returned.
proc negm_row {name x y items {below {}} {above {}} {wide {}}} {
    global negm_pitch negm_gap negm_tracks negm_count negm_right negm_row_right

    set own_below {}
    set own_above {}
    set height 0.5
    foreach item $items {
        if {[llength $item] == 1} {
            if {"vss" ni $own_below} { lappend own_below vss }
            continue
        }
        lassign $item w l source drain gate
        foreach net [list $source $drain] {
            if {$net ni $own_below} { lappend own_below $net }
        }
        if {$gate ni $own_above} { lappend own_above $gate }
        set height [expr {max($height, $w)}]
    }

    # a tank track sits nearest the devices, so the tank stubs stay short
    if {$below eq {}} {
        set below [lsort -dictionary $own_below]
        foreach net {tank_p tank_n} {
            if {$net in $below} {
                set below [concat [lsearch -all -inline -not -exact $below $net] $net]
            }
        }
    }
    if {$above eq {}} {
        set above $own_above
        foreach net {tank_p tank_n} {
            if {$net in $above} {
                set above [concat $net [lsearch -all -inline -not -exact $above $net]]
            }
        }
    }

    # a net missing from a given list gets a track of its own beyond the listed ones
    foreach net $own_below {
        if {$net ni $below} { lappend below $net }
    }
    foreach net $own_above {
        if {$net ni $above} { lappend above $net }
    }

    # A wide track takes its stubs near its top edge, which leaves its lower part for the
    # via2 array under the m3 strap laid over it.
    set track_y [dict create]
    set track_h [dict create]
    set landing [dict create]
    set edge [expr {$y + 0.15}]
    foreach net $below {
        set h 0.4
        if {[dict exists $wide $net]} { set h [dict get $wide $net] }
        if {$net ne "-"} {
            dict set track_y $net [expr {$edge + $h/2.0}]
            dict set track_h $net $h
            dict set landing $net [expr {$edge + $h/2.0 + max(0.0, $h/2.0 - 0.42)}]
        }
        set edge [expr {$edge + $h + $negm_pitch - 0.4}]
    }
    set base [expr {$edge - 0.3 + 0.4}]
    set top [expr {$base + 0.13 + $height + 0.52}]
    set gate_y [dict create]
    set k 0
    foreach net $above {
        if {$net ne "-"} {
            dict set gate_y $net [expr {$top + 0.3 + $k*$negm_pitch}]
        }
        incr k
    }
    set first {}
    set last {}

    # devices and taps, left to right
    set cursor $x
    foreach item $items {
        if {[llength $item] == 1} {
            negm_tap_box $cursor [expr {$base + 0.13}] [expr {$cursor + 0.6}] [expr {$base + 0.13 + $height}]
            set stub [expr {$cursor + 0.3}]
            set track [dict get $landing vss]
            negm_paint m1 [expr {$stub - 0.13}] $track [expr {$stub + 0.13}] [expr {$base + 0.4}]
            negm_via1 $stub $track
            if {$first eq {}} { set first $stub }
            set last $stub
            set negm_row_right [expr {$cursor + 0.6}]
            set cursor [expr {$cursor + 0.6 + 0.5}]
            continue
        }
        lassign $item w l source drain gate
        set device_base [expr {$base + ($height - $w)/2.0}]
        incr negm_count
        negm_box $cursor $device_base $cursor $device_base
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_$negm_count w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viasrc 100 viadrn 100 viagate 100

        foreach {net stub} [list $source [expr {$cursor + 0.145}] $drain [expr {$cursor + 0.29 + $l + 0.145}]] {
            set track [dict get $landing $net]
            negm_paint m1 [expr {$stub - 0.13}] $track [expr {$stub + 0.13}] [expr {$device_base + 0.3}]
            negm_stub_via $net $stub $track
            if {$first eq {}} { set first $stub }
            set last $stub
        }

        set stub [expr {$cursor + 0.29 + $l/2.0}]
        set pad_top [expr {$device_base + 0.13 + $w + 0.39}]
        set track [dict get $gate_y $gate]
        negm_paint m1 [expr {$stub - 0.13}] [expr {$pad_top - 0.1}] [expr {$stub + 0.13}] $track
        negm_stub_via $gate $stub $track

        set negm_row_right [expr {$cursor + 0.58 + $l}]
        set cursor [expr {$cursor + 0.58 + $l + $negm_gap}]
    }

    set negm_right [expr {max($negm_right, $cursor)}]
    foreach net $below {
        if {$net ne "-"} {
            lappend negm_tracks [list $net [dict get $track_y $net] [dict get $track_h $net] $first $last]
        }
    }
    foreach net $above {
        if {$net ne "-"} {
            lappend negm_tracks [list $net [dict get $gate_y $net] 0.4 $first $last]
        }
    }
    return [expr {$top + 0.3 + [llength $above]*$negm_pitch}]
}

proc limqa_negm_draw {outdir} {
    global negm_tracks negm_count negm_right negm_row_right
    set negm_tracks {}
    set negm_count 0
    set negm_right 0

    load limqa_negm -force
    select top cell
    snap internal

    # Pair array, bottom unit row first. The top row is the bottom one turned through 180
    # degrees, so every slice shares the array's centre, and x is the dummy opposite slice 0.
    set pair_map {
        {4 3 4 2 4 3 4 0 4 1 4 3 4 2 4 3}
        {3 4 2 4 3 4 1 4 x 4 3 4 2 4 3 4}
    }

    # Each unit stacks its two devices in one column and every device row holds one side
    # (rows p n n p), so both sides share one centroid. Every row carries the same tracks,
    # which keeps the row pitch even, and a dummy row lies beyond each edge row.
    set dummy {1 0.35 vss vss vss}
    set commons {common0 common1 common2 common3 common4}
    set pair_rows {}
    foreach {unit_row side} {0 p 0 n 1 n 1 p} {
        set items [list tap $dummy]
        foreach slice [lindex $pair_map $unit_row] {
            if {$slice eq "x"} {
                lappend items $dummy
            } elseif {$side eq "p"} {
                lappend items [list 1 0.35 common$slice tank_p tank_n]
            } else {
                lappend items [list 1 0.35 common$slice tank_n tank_p]
            }
        }
        lappend items $dummy tap
        if {$side eq "p"} {
            lappend pair_rows $items [concat vss $commons tank_p] {tank_n vss}
        } else {
            lappend pair_rows $items [concat vss $commons tank_n] {tank_p vss}
        }
    }
    set dummy_items [concat tap [lrepeat 18 $dummy] tap]

    # Tail DAC, bottom row first: d is the reference diode beside slice 0, and x a dummy. The
    # rows are point-symmetric about column 8 like the pair array. Inner taps keep every tail
    # within the kit's 15 um of one, and they sit after columns 3 and 12 to keep the symmetry.
    set tail_map {
        {3 4 2 4 3 4 1 4 x x 4 3 4 2 4 3 4}
        {4 3 4 2 4 3 4 0 d 4 1 4 3 4 2 4 3}
    }
    set tail_dummy {4.48 1 vss vss vss}
    set tail_rows {}
    foreach row $tail_map {
        set items [list tap $tail_dummy]
        set column 0
        foreach slice $row {
            if {$column == 4 || $column == 13} { lappend items tap }
            if {$slice eq "d"} {
                lappend items {2 1 vss ibias ibias}
            } elseif {$slice eq "x"} {
                lappend items $tail_dummy
            } else {
                lappend items [list 4.48 1 vss sink$slice ibias]
            }
            incr column
        }
        lappend items $tail_dummy tap
        lappend tail_rows $items
    }
    set tail_below {vss sink0 sink1 sink2 sink3 sink4 ibias}

    # cascode fingers of at most 4 um and switch fingers of at most 4.6 um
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
    foreach items $tail_rows {
        set y [negm_row tail 0 $y $items $tail_below {ibias vss} {vss 2.0}]
    }
    set ring_bottom $y
    set y [expr {$y + 0.8}]
    set y [negm_row dummy 0 $y $dummy_items {vss} {vss -}]
    foreach {items below above} $pair_rows {
        set y [negm_row pair 0 $y $items $below $above]
    }
    set y [negm_row dummy 0 $y $dummy_items {- - - - - - vss} {vss}]
    set ring_top [expr {$y + 0.6}]

    # guard ring round the pair array, on vss through the rows' end taps
    set ring_right $negm_row_right
    negm_tap_box 0 $ring_bottom 0.6 $ring_top
    negm_tap_box [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
    negm_tap_box 0 $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
    negm_tap_box 0 [expr {$ring_top - 0.6}] $ring_right $ring_top

    # m3 buses: tank_p left of the array and tank_n right of its ring, both on the array's own
    # m3 tracks, the rest right of the widest row on m2 tracks, vss nearest and wide. The
    # tails' vss tracks carry an m3 strap on a via2 array into the vss bus, because their drop
    # along the row sets each tail against the diode.
    set buses {tank_p tank_n vss common0 common1 common2 common3 common4 ibias
               clamp0 clamp1 clamp2 clamp3 clamp4 sink0 sink1 sink2 sink3 sink4
               vdd tail0 tail1 tail2 tail3 tail4}
    set bus_x [dict create tank_p -1.0 tank_n [expr {$ring_right + 1.0}]]
    set bus_w [dict create tank_p 0.5 tank_n 0.5 vss 2.0]
    set edge [expr {$negm_right + 0.5}]
    foreach net [lrange $buses 2 end] {
        if {![dict exists $bus_w $net]} { dict set bus_w $net 0.5 }
        set width [dict get $bus_w $net]
        dict set bus_x $net [expr {$edge + $width/2.0}]
        set edge [expr {$edge + $width + 0.5}]
    }
    set span [dict create]
    set straps {}
    foreach track $negm_tracks {
        lassign $track net ty h first last
        set bx [dict get $bus_x $net]
        if {$net eq "tank_p"} {
            negm_paint m3 [expr {$bx - 0.25}] [expr {$ty - 0.2}] [expr {$last + 0.22}] [expr {$ty + 0.2}]
        } elseif {$net eq "tank_n"} {
            negm_paint m3 [expr {$first - 0.22}] [expr {$ty - 0.2}] [expr {$bx + 0.25}] [expr {$ty + 0.2}]
        } else {
            negm_paint m2 [expr {$first - 0.25}] [expr {$ty - $h/2.0}] [expr {$bx + 0.3}] [expr {$ty + $h/2.0}]
            negm_via2 $bx $ty
            if {$h > 1.0} {
                lappend straps $ty
                negm_paint m3 [expr {$first - 0.25}] [expr {$ty - $h/2.0}] $bx [expr {$ty + $h/2.0}]
                negm_paint via2 [expr {$first - 0.1}] [expr {$ty - $h/2.0 + 0.06}] [expr {$last + 0.1}] \
                    [expr {$ty - 0.06}]
            }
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
        set half [expr {[dict get $bus_w $net]/2.0}]
        lassign [dict get $span $net] low high
        negm_paint m3 [expr {$bx - $half}] [expr {$low - 0.4}] [expr {$bx + $half}] [expr {$high + 0.4}]
    }

    # ports on the buses, in the schematic's order, with vss midway between the tail straps
    set index 1
    foreach net {tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd vss} {
        set bx [dict get $bus_x $net]
        set half [expr {[dict get $bus_w $net]/2.0}]
        lassign [dict get $span $net] low high
        if {$net eq "vss"} {
            set low [expr {([lindex $straps 0] + [lindex $straps 1])/2.0 - 0.15}]
        }
        negm_box [expr {$bx - $half}] $low [expr {$bx + $half}] [expr {$low + 0.3}]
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
