# LIMQA tank buffer, limqa_buffer, from the kit's device generators

# Tail mirror, bottom row first, one letter a unit: p and n tails and the diode d. The outer
# rows are alike and each side's units in the middle row add up to zero offset from the
# diode, so both tails have their centroid on the diode. With 25 units a side no pattern
# symmetric about the diode can do that.
set buffer_tail_rows {pnpnpnpnpnpnpnpnp pnpnnnpndpnpnpnpn pnpnpnpnpnpnpnpnp}
set buffer_tail_y {0.0 3.3 6.6}
set buffer_follower_x 10.5
set buffer_follower_y 11.2

proc buffer_rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc buffer_label {net layer x0 y0 x1 y1 index} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $net c $layer
    port make $index
}

# generated device centred at x y
proc buffer_place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
}

# Via regions with their metals just past them. The lower metals reach further only along
# y, so vias on neighbouring strips keep their spacing.
proc buffer_via1 {x0 y0 x1 y1} {
    buffer_rect metal1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    buffer_rect metal2 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    buffer_rect via1 $x0 $y0 $x1 $y1
}

proc buffer_via2 {x0 y0 x1 y1} {
    buffer_rect metal2 $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
    buffer_rect metal3 [expr {$x0 - 0.025}] [expr {$y0 - 0.025}] [expr {$x1 + 0.025}] [expr {$y1 + 0.025}]
    buffer_rect via2 $x0 $y0 $x1 $y1
}

proc buffer_via3 {x0 y0 x1 y1} {
    buffer_rect metal3 [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    buffer_rect metal4 [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    buffer_rect via3 $x0 $y0 $x1 $y1
}

# substrate tap strip
proc buffer_tap {x0 y0 x1 y1} {
    buffer_rect psubdiff $x0 $y0 $x1 $y1
    buffer_rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    buffer_rect li [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    buffer_rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    buffer_rect metal1 [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
}

proc limqa_buffer_draw {outdir} {
    global buffer_tail_rows buffer_tail_y buffer_follower_x buffer_follower_y
    load limqa_buffer -force
    snap internal

    set pitch 1.4
    set dummy_x 13.4
    set post_x 12.3
    set ring_in 14.35
    set ring_out 15.15
    set out_in 15.6
    set out_out 17.1
    set ring_bottom -2.7
    set ring_top 15.0
    set top 16.0
    set yf $buffer_follower_y

    # guard ring round the tails and followers
    buffer_tap [expr {-$ring_out}] $ring_bottom $ring_out [expr {$ring_bottom + 0.8}]
    buffer_tap [expr {-$ring_out}] [expr {$ring_top - 0.8}] $ring_out $ring_top
    buffer_tap [expr {-$ring_out}] $ring_bottom [expr {-$ring_in}] $ring_top
    buffer_tap $ring_in $ring_bottom $ring_out $ring_top

    # Tail rows of single units, sources left and drains right, gates on m1 bars along both
    # ends. Over the fingers run m2 bands: out_p on top, vss in the middle, out_n below.
    set row 0
    foreach pattern $buffer_tail_rows y $buffer_tail_y {
        incr row
        set reach [dict create p {} n {}]
        for {set c -8} {$c <= 8} {incr c} {
            set x [expr {$c * $pitch}]
            set unit [string index $pattern [expr {$c + 8}]]
            buffer_place tail${row}_[expr {$c + 8}] $x $y sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0
            set s [expr {$x - 0.395}]
            set d [expr {$x + 0.395}]
            buffer_via1 [expr {$s - 0.13}] [expr {$y - 0.17}] [expr {$s + 0.13}] [expr {$y + 0.17}]
            if {$unit eq "d"} {
                buffer_rect metal1 [expr {$d - 0.115}] [expr {$y + 0.9}] [expr {$d + 0.115}] [expr {$y + 1.39}]
            } elseif {$unit eq "p"} {
                buffer_via1 [expr {$d - 0.13}] [expr {$y + 0.6}] [expr {$d + 0.13}] [expr {$y + 0.94}]
                dict lappend reach p $d
            } else {
                buffer_via1 [expr {$d - 0.13}] [expr {$y - 0.94}] [expr {$d + 0.13}] [expr {$y - 0.6}]
                dict lappend reach n $d
            }
        }
        buffer_rect metal1 [expr {-$post_x - 0.15}] [expr {$y - 1.39}] [expr {$post_x + 0.15}] [expr {$y - 1.16}]
        buffer_rect metal1 [expr {-$post_x - 0.15}] [expr {$y + 1.16}] [expr {$post_x + 0.15}] [expr {$y + 1.39}]

        # bands out to the lines and the ring
        set far [tcl::mathfunc::max {*}[dict get $reach p]]
        buffer_rect metal2 [expr {-$out_out}] [expr {$y + 0.55}] [expr {$far + 0.16}] [expr {$y + 1.0}]
        buffer_via2 [expr {-$out_out + 0.1}] [expr {$y + 0.6}] [expr {-$out_in - 0.1}] [expr {$y + 0.94}]
        set far [tcl::mathfunc::min {*}[dict get $reach n]]
        buffer_rect metal2 [expr {$far - 0.16}] [expr {$y - 1.0}] $out_out [expr {$y - 0.55}]
        buffer_via2 [expr {$out_in + 0.1}] [expr {$y - 0.94}] [expr {$out_out - 0.1}] [expr {$y - 0.6}]
        buffer_rect metal2 [expr {-$ring_out + 0.14}] [expr {$y - 0.225}] [expr {$ring_out - 0.14}] [expr {$y + 0.225}]
        foreach side {-1 1} {
            set x [expr {$side * ($ring_in + $ring_out) / 2.0}]
            buffer_via1 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
        }

        # dummies, every terminal on the ring
        foreach side {-1 1} {
            set x [expr {$side * $dummy_x}]
            buffer_place dummy${row}[expr {$side < 0 ? "l" : "r"}] $x $y sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0
            buffer_rect metal1 [expr {$x - 0.51}] [expr {$y - 1.39}] [expr {$x + 0.51}] [expr {$y - 0.85}]
            buffer_rect metal1 [expr {$x - 0.51}] [expr {$y + 0.85}] [expr {$x + 0.51}] [expr {$y + 1.39}]
            set edge [expr {$side * ($ring_in + 0.2)}]
            buffer_rect metal1 [expr {min($x, $edge)}] [expr {$y - 1.39}] [expr {max($x, $edge)}] [expr {$y - 1.16}]
        }
    }

    # bias posts join the gate bars of all rows at both ends
    set low [expr {[lindex $buffer_tail_y 0] - 1.39}]
    set high [expr {[lindex $buffer_tail_y end] + 1.39}]
    foreach side {-1 1} {
        set x [expr {$side * $post_x}]
        buffer_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # Followers mirrored about x = 0: the outer strips are sources, so the p follower's
    # strips run out vdd out vdd out vdd from the left and the n follower's the reverse.
    # Gates on bars along both ends and posts at both sides, the top bar stacked up to the
    # tank pad. Sources on the lower m2 band out to the output line, drains on the upper
    # band, which runs across to the other follower.
    set half 2.0
    foreach {net side} {p -1 n 1} {
        set xf [expr {$side * $buffer_follower_x}]
        buffer_place follower_$net $xf $yf sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 5 guard 0

        # The generator contacts each finger at one end only. Poly bars along both ends
        # feed every finger from both, which cuts the gate's series resistance.
        set first [expr {$xf - 0.96}]
        set last [expr {$xf + 0.96}]
        buffer_rect poly [expr {$first - 0.165}] [expr {$yf - $half - 0.44}] [expr {$last + 0.165}] [expr {$yf - $half - 0.11}]
        buffer_rect poly [expr {$first - 0.165}] [expr {$yf + $half + 0.11}] [expr {$last + 0.165}] [expr {$yf + $half + 0.44}]
        set left [expr {$xf - 1.2}]
        set sources {}
        for {set k 0} {$k <= 5} {incr k} {
            set x [expr {$left + $k * 0.48}]
            if {($k % 2 == 0) == ($side < 0)} {
                buffer_via1 [expr {$x - 0.13}] [expr {$yf - $half + 0.05}] [expr {$x + 0.13}] [expr {$yf - 0.25}]
                lappend sources $x
            } else {
                buffer_via1 [expr {$x - 0.13}] [expr {$yf + 0.25}] [expr {$x + 0.13}] [expr {$yf + $half - 0.05}]
            }
        }
        set edge0 [expr {$xf - 1.345}]
        set edge1 [expr {$xf + 1.345}]
        set post0 [expr {$edge0 - 0.45}]
        set post1 [expr {$edge1 + 0.45}]
        buffer_rect metal1 [expr {$post0 - 0.15}] [expr {$yf - $half - 0.39}] [expr {$post1 + 0.15}] [expr {$yf - $half - 0.16}]
        buffer_rect metal1 [expr {$post0 - 0.15}] [expr {$yf + $half + 0.16}] [expr {$post1 + 0.15}] [expr {$yf + $half + 0.39}]
        foreach x [list $post0 $post1] {
            buffer_rect metal1 [expr {$x - 0.15}] [expr {$yf - $half - 0.39}] [expr {$x + 0.15}] [expr {$yf + $half + 0.39}]
        }

        # source band to the output line
        if {$side < 0} {
            set inner [expr {[tcl::mathfunc::max {*}$sources] + 0.16}]
            buffer_rect metal2 [expr {-$out_out}] [expr {$yf - $half}] $inner [expr {$yf - 0.2}]
            buffer_via2 [expr {-$out_out + 0.1}] [expr {$yf - $half + 0.05}] [expr {-$out_in - 0.1}] [expr {$yf - 0.25}]
        } else {
            set inner [expr {[tcl::mathfunc::min {*}$sources] - 0.16}]
            buffer_rect metal2 $inner [expr {$yf - $half}] $out_out [expr {$yf - 0.2}]
            buffer_via2 [expr {$out_in + 0.1}] [expr {$yf - $half + 0.05}] [expr {$out_out - 0.1}] [expr {$yf - 0.25}]
        }

        # top bar up to the tank pad
        buffer_via1 [expr {$edge0 + 0.1}] [expr {$yf + $half + 0.2}] [expr {$edge1 - 0.1}] [expr {$yf + $half + 0.46}]
        buffer_via2 [expr {$edge0 + 0.1}] [expr {$yf + $half + 0.2}] [expr {$edge1 - 0.1}] [expr {$yf + $half + 0.48}]
        buffer_rect metal3 [expr {$post0 - 0.15}] [expr {$yf + $half + 0.1}] [expr {$post1 + 0.15}] $top
        buffer_rect metal4 [expr {$post0 - 0.15}] [expr {$yf + $half + 0.1}] [expr {$post1 + 0.15}] $top
        buffer_via3 [expr {$post0 - 0.05}] [expr {$yf + $half + 0.2}] [expr {$post1 + 0.05}] [expr {$top - 0.1}]
    }
    set vdd_low [expr {$yf + 0.2}]
    set vdd_high [expr {$yf + $half}]
    buffer_rect metal2 [expr {-$buffer_follower_x - 0.95}] $vdd_low [expr {$buffer_follower_x + 0.95}] $vdd_high

    # output lines down to the bottom edge
    foreach side {-1 1} {
        set x0 [expr {$side * $out_in}]
        set x1 [expr {$side * $out_out}]
        buffer_rect metal3 [expr {min($x0, $x1)}] $ring_bottom [expr {max($x0, $x1)}] [expr {$yf - 0.2}]
    }

    # ports, in the schematic's order
    set pad [expr {$buffer_follower_x + 1.945}]
    buffer_label tank_p metal4 [expr {-$pad}] [expr {$top - 0.5}] [expr {-$pad + 3.89}] $top 1
    buffer_label tank_n metal4 [expr {$pad - 3.89}] [expr {$top - 0.5}] $pad $top 2
    buffer_label out_p metal3 [expr {-$out_out}] $ring_bottom [expr {-$out_in}] [expr {$ring_bottom + 0.5}] 3
    buffer_label out_n metal3 $out_in $ring_bottom $out_out [expr {$ring_bottom + 0.5}] 4
    buffer_label ibias metal1 [expr {-$post_x - 0.15}] 2.5 [expr {-$post_x + 0.15}] 3.0 5
    buffer_label vdd metal2 -0.5 $vdd_low 0.5 $vdd_high 6
    buffer_label vss metal1 -1.0 [expr {$ring_bottom + 0.14}] 1.0 [expr {$ring_bottom + 0.66}] 7

    select top cell
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    gds write limqa_buffer.gds
    cd $here
}

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
limqa_buffer_draw $outdir
quit -noprompt
