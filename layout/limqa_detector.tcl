# LIMQA envelope detector, limqa_detector, from the kit's device generators

# Rows of kit devices with source and drain tracks below and gate tracks above, all on m2.
# A net with more than one track, pin or port gets an m3 bus in the channel right of the rows,
# and the threshold and hold MIMs sit right of the channel. The preamplifier outputs never
# reach the channel: the two pair rows share the out1 tracks, and the out2 tracks run only to
# the loads and the coupling MIMs below them.
set detector_pitch 0.7

proc detector_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc detector_paint {layer x0 y0 x1 y1} {
    detector_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# two cuts stacked along the stub, as in the other blocks
proc detector_via1 {x y} {
    detector_paint m1 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    detector_paint m2 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    detector_paint via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}

proc detector_via2 {x y} {
    detector_paint m2 [expr {$x - 0.185}] [expr {$y - 0.34}] [expr {$x + 0.185}] [expr {$y + 0.34}]
    detector_paint m3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    detector_paint via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

proc detector_via3 {x y} {
    detector_paint m3 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [expr {$y + 0.36}]
    detector_paint m4 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [expr {$y + 0.36}]
    detector_paint via3 [expr {$x - 0.16}] [expr {$y - 0.32}] [expr {$x + 0.16}] [expr {$y + 0.32}]
}

# substrate or well tap, contacted up to m1
proc detector_tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        detector_paint nsubdiff $x0 $y0 $x1 $y1
        detector_paint nsc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    } else {
        detector_paint psubdiff $x0 $y0 $x1 $y1
        detector_paint psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
    detector_paint li [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    detector_paint mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    detector_paint m1 [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
}

# A point where a net meets a line at height y, on m2 in the rows and on m4 from the passives.
# Lines of one net at one height are drawn from their first to their last point, and on to the
# net's bus if it has one.
proc detector_point {net y x {layer m2}} {
    global detector_lines
    dict lappend detector_lines "$net [format %.3f $y] $layer" $x
}

# track heights, nearest the devices first
proc detector_tracks {nets start step} {
    set tracks [dict create]
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            dict set tracks $net [expr {$start + $k*$step}]
        }
        incr k
    }
    return $tracks
}

# One row of devices with their diffusion bottoms on y, left to right from x. An item is
# {tap NET} or {w l source drain gate}. Below and above map each net to its track height.
# Returns the right edge.
proc detector_row {name kind x y gap items below above {contacts 100}} {
    global detector_count
    set height 0.5
    foreach item $items {
        if {[lindex $item 0] ne "tap"} {
            set height [expr {max($height, [lindex $item 0])}]
        }
    }
    set pad [expr {$kind eq "p" ? 0.435 : 0.39}]
    set cursor $x
    set start $x
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set net [lindex $item 1]
            set tap_kind [expr {$kind eq "p" ? "n" : "p"}]
            detector_tap $tap_kind $cursor $y [expr {$cursor + 0.6}] [expr {$y + $height}]
            set stub [expr {$cursor + 0.3}]
            set track [dict get $below $net]
            detector_paint m1 [expr {$stub - 0.13}] $track [expr {$stub + 0.13}] [expr {$y + 0.4}]
            detector_via1 $stub $track
            detector_point $net $track $stub
            set cursor [expr {$cursor + 0.6 + 0.5}]
            continue
        }
        lassign $item w l source drain gate flavour
        incr detector_count
        if {$kind eq "p"} {
            detector_box [expr {$cursor - 0.18}] [expr {$y - 0.31}] [expr {$cursor - 0.18}] [expr {$y - 0.31}]
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}_$detector_count w $w l $l nf 1 guard 0 \
                topc 1 botc 0 viasrc $contacts viadrn $contacts viagate 100
        } else {
            set device [expr {$flavour eq "lvt" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
            detector_box $cursor [expr {$y - 0.13}] $cursor [expr {$y - 0.13}]
            magic::gencell sky130::$device ${name}_$detector_count w $w l $l nf 1 guard 0 \
                topc 1 botc 0 viasrc $contacts viadrn $contacts viagate 100
        }
        foreach {net stub} [list $source [expr {$cursor + 0.145}] $drain [expr {$cursor + 0.435 + $l}]] {
            set track [dict get $below $net]
            detector_paint m1 [expr {$stub - 0.13}] $track [expr {$stub + 0.13}] [expr {$y + 0.3}]
            detector_via1 $stub $track
            detector_point $net $track $stub
        }
        set stub [expr {$cursor + 0.29 + $l/2.0}]
        set pad_top [expr {$y + $w + $pad}]
        set track [dict get $above $gate]
        detector_paint m1 [expr {$stub - 0.13}] [expr {$pad_top - 0.1}] [expr {$stub + 0.13}] $track
        detector_via1 $stub $track
        detector_point $gate $track $stub
        set cursor [expr {$cursor + 0.58 + $l + $gap}]
    }
    set right [expr {$cursor - $gap}]
    if {[lindex [lindex $items end] 0] eq "tap"} {
        set right [expr {$cursor - 0.5}]
    }
    if {$kind eq "p"} {
        detector_paint nwell [expr {$start - 0.4}] [expr {$y - 0.4}] [expr {$right + 0.4}] [expr {$y + $height + 0.55}]
    }
    return $right
}

# row height with its pads, for the first gate track
proc detector_row_top {items kind} {
    set height 0.5
    foreach item $items {
        if {[lindex $item 0] ne "tap"} {
            set height [expr {max($height, [lindex $item 0])}]
        }
    }
    return [expr {$height + ($kind eq "p" ? 0.435 : 0.39)}]
}

# kit device with its lower left corner at x y
proc detector_place {name x y device args} {
    detector_box $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
}

# MIM with its plate's lower left corner at x y. Returns its m3 box.
proc detector_mim {name x y side args} {
    detector_place $name $x $y sky130_fd_pr__cap_mim_m3_1 w $side l $side {*}$args
    return [list $x $y [expr {$x + $side + 1.86}] [expr {$y + $side + 0.4}]]
}

# top plate (m4) to a point at height y, on m2 through a via stack or on m4 itself
proc detector_top_pin {net x y plate_y {layer m2}} {
    if {$layer eq "m2"} {
        detector_via3 $x $y
        detector_via2 $x $y
    }
    detector_paint m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $plate_y
    detector_point $net $y $x $layer
}

# bottom plate (m3) to a point
proc detector_bottom_pin {net x y plate_y {layer m2}} {
    if {$layer eq "m2"} {
        detector_via2 $x $y
    } else {
        detector_via3 $x $y
    }
    detector_paint m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $plate_y
    detector_point $net $y $x $layer
}

# resistor head (m1) to a point
proc detector_head_pin {net x y {layer m2}} {
    detector_via1 $x $y
    if {$layer eq "m4"} {
        detector_via2 $x $y
        detector_via3 $x $y
    }
    detector_point $net $y $x $layer
}

# Serpentine of n segments of length l at pitch 0.83 from segment first, joined at alternate
# ends starting at the bottom, so an even n has both ends at the top and an odd n ends at the
# bottom. Returns the x of the first and last segment.
proc detector_serpentine {x0 y0 l first n} {
    set bottom [expr {$y0 + 0.03}]
    set top [expr {$y0 + $l + 4.13}]
    for {set j 0} {$j < $n - 1} {incr j} {
        set a [expr {$x0 + 0.175 + ($first + $j)*0.83}]
        set b [expr {$a + 0.83}]
        if {$j % 2 == 0} {
            detector_paint m1 [expr {$a - 0.125}] $bottom [expr {$b + 0.125}] [expr {$bottom + 0.5}]
        } else {
            detector_paint m1 [expr {$a - 0.125}] [expr {$top - 0.5}] [expr {$b + 0.125}] $top
        }
    }
    return [list [expr {$x0 + 0.175 + $first*0.83}] [expr {$x0 + 0.175 + ($first + $n - 1)*0.83}]]
}

proc limqa_detector_draw {outdir} {
    global detector_lines detector_count detector_pitch
    set detector_lines [dict create]
    set detector_count 0
    set pitch $detector_pitch

    load limqa_detector -force
    select top cell
    snap internal

    # input coupling MIMs on the top edge, where the tank straps pass
    set top_edge 0.0
    set cin_y [expr {$top_edge - 10.4}]
    set cin_p [detector_mim cin_p 0 $cin_y 10]
    set cin_n [detector_mim cin_n 13.6 $cin_y 10]

    # Preamplifier pairs, common-centroid with a dummy at each end. The second row sits 0.665
    # right of the first, so its gate stubs pass between the first row's drain and source
    # stubs into the shared out1 tracks.
    set pair_gap 0.6
    set pair_x 6.0
    set shift 0.665
    set dummy {3.125 0.15 vss vss vss}
    set stage1 [list {tap vss} $dummy {3.125 0.15 tail1 out1_n gate_p} {3.125 0.15 tail1 out1_p gate_n} \
                    {3.125 0.15 tail1 out1_p gate_n} {3.125 0.15 tail1 out1_n gate_p} $dummy {tap vss}]
    set stage2 [list {tap vss} $dummy {3.125 0.15 tail2 out2_n out1_p} {3.125 0.15 tail2 out2_p out1_n} \
                    {3.125 0.15 tail2 out2_p out1_n} {3.125 0.15 tail2 out2_n out1_p} $dummy {tap vss}]

    set above1 [detector_tracks {vdd gate_n vss gate_p} [expr {$cin_y - 1.8}] -$pitch]
    set y1 [expr {[dict get $above1 gate_p] - 0.55 - [detector_row_top $stage1 n]}]
    set shared [detector_tracks {tail1 vss out1_n out1_p} [expr {$y1 - 0.6}] -1.0]
    set y2 [expr {[dict get $shared out1_p] - 0.55 - [detector_row_top $stage2 n]}]
    set below2 [detector_tracks {tail2 vss out2_n out2_p} [expr {$y2 - 0.6}] -1.0]
    set right1 [detector_row pair1 n $pair_x $y1 $pair_gap $stage1 $shared $above1 +30]
    set right2 [detector_row pair2 n [expr {$pair_x + $shift}] $y2 $pair_gap $stage2 $below2 $shared +30]

    # Loads beside the pairs, interleaved (out1_p, out2_p, out1_n, out2_n) so the two sides of
    # a stage do not face each other, each on its own out track at the bottom. The second
    # stage's loads reach the vdd track above the first row on m1 from their top ends.
    set load_x [expr {max($right1, $right2) + 1.0}]
    set vdd_y [dict get $above1 vdd]
    set k 0
    foreach net {out1_p out2_p out1_n out2_n} {
        set tracks [expr {[string match out1* $net] ? $shared : $below2}]
        set stage [string index $net 3]
        set head [expr {min([dict get $tracks out${stage}_n], [dict get $tracks out${stage}_p]) - 0.3}]
        set x_cell [expr {$load_x + 0.83*$k}]
        set x [expr {$x_cell + 0.175}]
        detector_place load_$net $x_cell $head sky130_fd_pr__res_high_po_0p35 l 6.4 guard 0
        detector_head_pin $net $x [dict get $tracks $net]
        if {$stage == 2} {
            detector_paint m1 [expr {$x - 0.125}] [expr {$head + 6.4 + 3.6}] [expr {$x + 0.125}] $vdd_y
        }
        detector_head_pin vdd $x $vdd_y
        incr k
    }
    set cluster_right [expr {$load_x + 3.5}]

    # input MIM bottom plates down to the gate tracks
    foreach {net box x} [list gate_p $cin_p [expr {$pair_x + 3.5}] gate_n $cin_n [expr {$pair_x + 9.0}]] {
        detector_bottom_pin $net $x [dict get $above1 $net] [lindex $box 1]
    }

    # coupling MIMs below the out2 tracks, top plates up to them, bottom plates down to rin
    set ck_top [expr {[dict get $below2 out2_p] - 1.8}]
    set ck_y [expr {$ck_top - 7.4}]
    set ck_p [detector_mim ck_p 1.0 $ck_y 7]
    set ck_n [detector_mim ck_n 12.0 $ck_y 7]
    detector_top_pin out2_p 7.2 [dict get $below2 out2_p] [expr {$ck_top - 0.5}]
    detector_top_pin out2_n 12.8 [dict get $below2 out2_n] [expr {$ck_top - 0.5}]

    # rectifier
    set rect_items [list {tap vss} {2 0.15 vss vss vss} {2 0.15 rect vdd rin_p} {2 0.15 rect vdd rin_n} \
                        {2 0.15 vss vss vss} {tap vss}]
    set above_r [detector_tracks {rin_n vss rin_p} [expr {$ck_y - 0.8}] -$pitch]
    set yr [expr {[dict get $above_r rin_p] - 0.55 - [detector_row_top $rect_items n]}]
    set below_r [detector_tracks {rect vdd vss} [expr {$yr - 0.6}] -$pitch]
    set right_r [detector_row rectifier n [expr {$pair_x + 1.0}] $yr 0.3 $rect_items $below_r $above_r]
    detector_bottom_pin rin_p 3.0 [dict get $above_r rin_p] $ck_y
    detector_bottom_pin rin_n 14.0 [dict get $above_r rin_n] $ck_y

    # Gate bias resistors left of the cluster, so the gate and rin nets stay short: xrg_p and
    # xrg_n in four 25 um segments with both ends at the top, beside the gate tracks, and xrk_p
    # and xrk_n in five 20 um segments with their rin ends at the bottom, beside the rin tracks.
    # Their vgate ends meet an m3 strip that runs down to the bias row's vgate track.
    set strip_x -9.9
    set gate_bank_x -8.0
    set gate_bank_y [expr {[dict get $above1 gate_p] - 0.5 - 27.025}]
    detector_place gate_bank $gate_bank_x $gate_bank_y sky130_fd_pr__res_high_po_0p35 l 25 nx 8 guard 0
    set vgate_top [dict get $above1 vss]
    foreach {net first} {gate_p 0 gate_n 4} {
        lassign [detector_serpentine $gate_bank_x $gate_bank_y 25 $first 4] far near
        detector_head_pin vgate_left $far $vgate_top
        detector_head_pin $net $near [dict get $above1 $net]
    }
    detector_point vgate_left $vgate_top $strip_x
    detector_via2 $strip_x $vgate_top

    set rin_bank_x -18.5
    set rin_bank_y [expr {[dict get $above_r rin_p] - 0.5}]
    detector_place rin_bank $rin_bank_x $rin_bank_y sky130_fd_pr__res_high_po_0p35 l 20 nx 10 guard 0
    set vgate_low [expr {$rin_bank_y + 20 + 3.1}]
    foreach {net first} {rin_p 0 rin_n 5} {
        lassign [detector_serpentine $rin_bank_x $rin_bank_y 20 $first 5] far near
        detector_head_pin vgate_left $far $vgate_low
        detector_head_pin $net $near [dict get $above_r $net]
    }
    detector_point vgate_left $vgate_low $strip_x
    detector_via2 $strip_x $vgate_low

    # Mirror array of nbias units (8/1): b the beta multiplier's wide side, a its diode, 1 and
    # 2 the tails, s the start-up sink, r the rectifier sink and v the gate bias replica
    set units {
        {2 b 1 b 2 a 1 b 2 b s}
        {r b 1 b 2 v 1 b 2 b 1}
    }
    set unit_nets {
        b {degen pbias nbias} a {vss nbias nbias} 1 {vss tail1 nbias} 2 {vss tail2 nbias}
        s {vss kick nbias} r {vss rect nbias} v {vss vrep vrep}
    }
    set mirror_dummy {8 1 vss vss vss}
    set y_next [expr {[dict get $below_r vss] - 1.0}]
    set right_m 0
    foreach row $units {
        set items [list {tap vss} $mirror_dummy]
        foreach unit $row {
            lappend items [concat 8 1 [dict get $unit_nets $unit]]
        }
        lappend items $mirror_dummy {tap vss}
        set above [detector_tracks {vss vrep nbias} $y_next -$pitch]
        set y [expr {[dict get $above nbias] - 0.55 - [detector_row_top $items n]}]
        set below [detector_tracks {vss degen nbias pbias kick rect tail1 tail2 vrep} [expr {$y - 0.6}] -$pitch]
        set right_m [expr {max($right_m, [detector_row mirror n 0 $y 0.3 $items $below $above])}]
        set y_next [expr {[dict get $below vrep] - 1.0}]
    }

    # PMOS bias: the beta multiplier's mirror between dummies, its start-up pull-up, the
    # comparator's supply switch in two fingers and the load diode
    set vdd_dummy {8 2 vdd vdd vdd}
    set items [list {tap vdd} $vdd_dummy {8 2 vdd nbias pbias} {8 2 vdd pbias pbias} {8 2 vdd vgate pbias} \
                   $vdd_dummy {tap vdd} {0.42 8 vdd kick vss} {8 0.15 vdd vcomp det_en_b} \
                   {8 0.15 vdd vcomp det_en_b} {2 1 vcomp pcomp pcomp} {2 1 vcomp pcomp1 pcomp1} {tap vdd}]
    set above [detector_tracks {vss vdd pbias pcomp pcomp1 det_en_b} $y_next -$pitch]
    set y [expr {[dict get $above det_en_b] - 0.55 - [detector_row_top $items p]}]
    set below [detector_tracks {vdd nbias pbias vgate kick vcomp pcomp pcomp1} [expr {$y - 0.6}] -$pitch]
    set right_b [detector_row bias_p p 0 $y 0.3 $items $below $above]
    detector_point vgate [dict get $below vgate] $strip_x
    detector_via2 $strip_x [dict get $below vgate]
    detector_paint m3 [expr {$strip_x - 0.2}] [dict get $below vgate] [expr {$strip_x + 0.2}] $vgate_top
    set y_next [expr {[dict get $below pcomp1] - 1.2}]

    # Comparator loads, common-centroid with dummies, then the logic PMOS. The auto-zero
    # PMOS and its injection dummy sit at the right end, each in a well of its own (azwell,
    # dwell).
    set load_dummy {4 1 vdd vdd vdd}
    set items [list {tap vdd} $load_dummy {4 1 vcomp amp1 pcomp1} {4 1 vcomp amp2 pcomp} {4 1 vcomp amp2 pcomp} \
                   {4 1 vcomp amp1 pcomp1} $load_dummy {tap vdd} {0.42 0.15 vdd azwell az_local} \
                   {0.42 0.15 vdd dwell az_b} {0.42 0.15 vdd dwell det_en} {0.84 1 vcomp amp3 amp2} {1 0.15 vcomp amp4 amp3} \
                   {1 0.15 vdd gated amp4} {1 0.15 vdd gated det_en} {2 0.15 vdd det gated} \
                   {1 0.15 vdd det_en_b det_en} {1 0.15 vdd az_b az} {1 0.15 vdd az_local az_b} \
                   {1 0.15 vdd step_mid cmp} {1 0.15 step_mid step az_b} {tap vdd}]
    set well_items [list {tap azwell} {2 0.15 amp1 sense az_b}]
    set dummy_items [list {tap dwell} {1.2 0.15 sense sense az_local}]
    set above [detector_tracks {vdd pcomp pcomp1 amp2 amp3 amp4 det_en gated az cmp az_b az_local} $y_next -$pitch]
    set y [expr {[dict get $above az_local] - 0.55 - [detector_row_top $items p]}]
    set below [detector_tracks {vdd sense vcomp amp1 amp2 azwell dwell amp3 amp4 gated det det_en_b az_b az_local \
                                step_mid step} [expr {$y - 0.6}] -$pitch]
    set right_p [detector_row comparator_p p 0 $y 0.3 $items $below $above]
    set right_w [detector_row autozero_p p [expr {$right_p + 2.2}] $y 0.3 $well_items $below $above]
    set right_w [detector_row autozero_dummy_p p [expr {$right_w + 2.2}] $y 0.3 $dummy_items $below $above]
    set y_next [expr {[dict get $below step] - 1.2}]

    # Comparator inputs, common-centroid with dummies, the switches, the reference mirror and
    # the logic NMOS
    set input_dummy {4 0.5 vss vss vss}
    set items [list {tap vss} $input_dummy {4 0.5 vss amp1 sense} {4 0.5 vss amp2 amp1} {4 0.5 vss amp2 amp1} \
                   {4 0.5 vss amp1 sense} $input_dummy {tap vss} {1 0.15 amp1 sense az_local lvt} \
                   {0.42 0.15 amp1 azwell az_local} {2 0.5 vss ibias ibias} {1 0.5 vss pcomp ibias} \
                   {1 0.5 vss pbias kick} {2.5 0.15 vrep vgate vgate} {tap vss} \
                   {0.42 1 vss amp3 amp2} {0.5 0.15 vss amp4 amp3} {1 0.15 stack gated amp4} \
                   {1 0.15 vss stack det_en} {1 0.15 vss det gated} {0.5 0.15 vss det_en_b det_en} \
                   {0.5 0.15 vss az_b az} {0.5 0.15 vss az_local az_b} {0.5 0.15 vss step az_b} \
                   {0.5 0.15 vss step cmp} {tap vss} {0.5 0.15 sense sense az_b lvt} {0.42 0.15 dwell_mid dwell az_b} {0.42 0.15 vrep dwell_mid det_en} \
                   {1 0.5 vss pcomp1 ibias} {tap vss}]
    set above [detector_tracks {vss sense amp1 az_local ibias kick vgate amp2 amp3 amp4 det_en gated az cmp az_b} \
                   $y_next -$pitch]
    set y [expr {[dict get $above az_b] - 0.55 - [detector_row_top $items n]}]
    set below [detector_tracks {vss sense amp1 amp2 azwell dwell ibias pcomp pcomp1 pbias vrep dwell_mid vgate amp3 amp4 \
                                stack gated det det_en_b az_b az_local step} [expr {$y - 0.6}] -$pitch]
    set right_n [detector_row comparator_n n 0 $y 0.3 $items $below $above]
    set bottom_edge [expr {[dict get $below step] - 0.8}]

    # channel
    set rows_right [expr {max($cluster_right, $right_m, $right_b, $right_w, $right_n, 25.0) + 1.0}]

    # passives right of the channel, placed once the channel's width is known
    set local {out1_p out1_n out2_p out2_n gate_p gate_n rin_p rin_n vgate_left stack}
    set ports {tank_p tank_n det_en az cmp det ibias vdd vss}
    set passive_nets {sense vdd vgate rect step degen}
    set counts [dict create]
    dict for {key xs} $detector_lines {
        dict incr counts [lindex $key 0]
    }
    set buses {}
    foreach net [concat {vss} $passive_nets [dict keys $counts] {det_en az cmp det ibias}] {
        if {$net in $local || $net in $buses} {
            continue
        }
        if {[dict get $counts $net] > 1 || $net in $ports || $net in $passive_nets} {
            lappend buses $net
        }
    }
    set bus_x [dict create]
    set edge [expr {$rows_right + 0.4}]
    foreach net $buses {
        set width [expr {$net in {vdd vss} ? 1.0 : 0.4}]
        dict set bus_x $net [expr {$edge + $width/2.0}]
        dict set bus_w $net $width
        set edge [expr {$edge + $width + 0.4}]
    }
    set px [expr {$edge + 1.5}]

    # the passives reach the channel on m4 lines, above the rows' m2 lines
    set bank_y [expr {$top_edge - 14.16}]

    # degeneration resistor above the hold MIM
    set degen_x [expr {$px + 1.0}]
    set degen_y [expr {$bank_y + 0.5}]
    detector_place degen $degen_x $degen_y sky130_fd_pr__res_high_po_0p35 l 6.3 guard 0
    detector_head_pin vss [expr {$degen_x + 0.175}] [expr {$degen_y + 9.3}] m4
    detector_head_pin degen [expr {$degen_x + 0.175}] [expr {$degen_y + 1.0}] m4

    # rectifier hold MIM
    set cr_y [expr {$bank_y - 2.0 - 14.4}]
    set cr [detector_mim cr $px $cr_y 14]
    detector_top_pin rect [expr {$px + 0.7}] [expr {$cr_y - 1.0}] [expr {$cr_y + 0.6}] m4
    detector_bottom_pin vss [expr {$px + 15.0}] [expr {$cr_y - 2.0}] $cr_y m4

    # Threshold capacitors side by side: xcc as four 20 um units in a column with their
    # bottom plates (sense) in one m3 sheet, and xcth at the sheet's lower right corner, so the
    # step strap stays short
    set cc_side 20
    set cc_rows 4
    set unit_w [expr {$cc_side + 1.86}]
    set unit_h [expr {$cc_side + 0.4}]
    set cc_y [expr {$cr_y - 5.0 - $cc_rows*($unit_h + 1.0)}]
    set units_xy {}
    for {set row 0} {$row < $cc_rows} {incr row} {
        lappend units_xy 0 [expr {$row*($unit_h + 1.0)}]
    }
    set k 1
    foreach {ux uy} $units_xy {
        detector_mim cc_$k [expr {$px + $ux}] [expr {$cc_y + $uy}] $cc_side
        incr k
    }
    detector_paint m3 $px $cc_y [expr {$px + $unit_w}] [expr {$cc_y + $cc_rows*($unit_h + 1.0) - 1.0}]
    set th_x [expr {$px + $unit_w}]
    set th_y [expr {$cc_y + 0.5}]
    # The generator stops at 2 um by default, while the rules allow a 1 um MIM
    detector_mim cth [expr {$th_x + 0.6}] $th_y 1.2 wmin 1.2 lmin 1.2
    detector_paint m3 [expr {$th_x - 0.1}] $th_y [expr {$th_x + 0.7}] [expr {$th_y + 1.6}]

    # top plates (rect) joined on one m4 strap down the column
    set half [expr {$cc_side/2.0}]
    set x [expr {$px + $half}]
    detector_paint m4 [expr {$x - 0.5}] [expr {$cc_y - 1.4}] [expr {$x + 0.5}] [expr {$cc_y + [lindex $units_xy end] + $half}]

    # sense nearest the sheet, then rect, so rect shields sense from step
    detector_bottom_pin sense [expr {$px + 0.3}] [expr {$cc_y - 2.5}] $cc_y m4
    detector_top_pin rect [expr {$px + $half}] [expr {$cc_y - 3.5}] [expr {$cc_y - 1.4}] m4
    detector_top_pin step [expr {$th_x + 1.4}] [expr {$cc_y - 4.5}] [expr {$th_y + 1.0}] m4
    set bottom_edge [expr {min($bottom_edge, $cc_y - 5.2)}]

    # lines, and the buses they meet
    set span [dict create]
    dict for {key xs} $detector_lines {
        lassign $key net y layer
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set low [expr {min($low, $bx)}]
            set high [expr {max($high, $bx)}]
            if {$layer eq "m2"} {
                detector_via2 $bx $y
            } else {
                detector_via3 $bx $y
            }
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
            } else {
                dict set span $net [list $y $y]
            }
        }
        set half [expr {$net in $local ? 0.1 : 0.2}]
        detector_paint $layer [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
    }
    foreach net $buses {
        set bx [dict get $bus_x $net]
        set half [expr {[dict get $bus_w $net]/2.0}]
        lassign [dict get $span $net] low high
        detector_paint m3 [expr {$bx - $half}] [expr {$low - 0.4}] [expr {$bx + $half}] [expr {$high + 0.4}]
    }

    # ports: the tank nets on m4 at the top edge over their MIMs, the rest on their buses
    set index 1
    foreach net {tank_p tank_n det_en az cmp det ibias vdd vss} {
        if {$net in {tank_p tank_n}} {
            set box [expr {$net eq "tank_p" ? $cin_p : $cin_n}]
            set x [expr {[lindex $box 0] + 5.2}]
            detector_paint m4 [expr {$x - 1.0}] [expr {$cin_y + 9.0}] [expr {$x + 1.0}] [expr {$top_edge + 1.0}]
            detector_box [expr {$x - 1.0}] [expr {$top_edge - 1.0}] [expr {$x + 1.0}] [expr {$top_edge + 1.0}]
            label $net c metal4
        } else {
            set bx [dict get $bus_x $net]
            set half [expr {[dict get $bus_w $net]/2.0}]
            lassign [dict get $span $net] low high
            detector_box [expr {$bx - $half}] $low [expr {$bx + $half}] [expr {$low + 0.3}]
            label $net c metal3
        }
        port make $index
        incr index
    }

    # Inner nets keep their names in the extraction through these labels (not ports)
    foreach {net layer} {out1_p metal2 out1_n metal2 out2_p metal2 out2_n metal2} {
        set tracks [expr {[string match out1* $net] ? $shared : $below2}]
        set y [dict get $tracks $net]
        detector_box [expr {$load_x - 0.6}] [expr {$y - 0.1}] [expr {$load_x - 0.4}] [expr {$y + 0.1}]
        label $net c $layer
    }
    foreach net {rect sense degen nbias amp1} {
        set bx [dict get $bus_x $net]
        lassign [dict get $span $net] low high
        detector_box [expr {$bx - 0.1}] [expr {$low + 0.5}] [expr {$bx + 0.1}] [expr {$low + 0.7}]
        label $net c metal3
    }

    # write from inside the folder, because Magic renames a cell written under a path
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_detector.gds
    cd $here
}

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_detector_draw $outdir
quit -noprompt
