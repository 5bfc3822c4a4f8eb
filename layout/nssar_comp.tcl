# rules and margins
set tap_width 0.17
set well_past_tap 0.18
set implant_past_tap 0.125
set diffusion_to_tap 0.27
set tap_to_well 0.2
set li_space 0.17
set contact_to_tap 0.19
set contact_to_p_tap 0.235
set m1_width 0.14
set pad_width 0.26
set diffusion_space 0.3
set latch_space 0.6
set least_width 0.42

# input quad
set quad_gap 1.2
set dummy_space 0.1
set capacitor_space 0.3
set cross_rows 0.95
set g_jog 0.6
set g_step 0.4
set x_cross 0.42
set x_step 0.5

# rows, channel and tracks
set rail_width 0.3
set jog_lift 0.31
set track_pitch 0.5
set node_width 0.14
set track_width 0.26
set riser_clear 0.25
set riser_space 0.64
set tail_drop 0.3
set top_margin 0.45

# share of a strip's length that keeps met1 where only one end is routed
set strip_cover 20
set input_cover 15

proc sizing {name key} {
    return [set ::comparator_${name}_$key]
}

proc one_finger {name} {
    if {[sizing $name fingers] != 1} {
        fail "comparator $name is drawn with one finger, the record asks for [sizing $name fingers]"
    }
}

# width of each of the two mirrored halves of a device
proc half_of {name} {
    set w [expr {[sizing $name w] / 2.0}]
    if {$w < $::least_width} {
        fail "comparator $name is drawn as two halves, so its width [sizing $name w] must be at least [expr {2 * $::least_width}]"
    }
    return $w
}

# The kit's generator calls a device's left strip the drain and its right
# strip the source. A strip routed from one end only keeps met1 at that end,
# which cuts the coupling between neighbouring strips.
proc cover {end share} {
    return [dict get [list bottom +$share top -$share full 100] $end]
}

# a kit device in its own cell
proc device {cell name parameters} {
    set type [sizing $name device]
    if {![regexp {__([pn])fet} $type -> kind]} {
        fail "comparator $name is $type, not a MOSFET"
    }
    set l [sizing $name l]
    set parameters [dict merge [list l $l guard 0] $parameters]
    generate $cell $type $parameters
    save $cell
    set file $cell.mag

    set strips {}
    foreach box [lsort -real -index 0 [mag_rects $file ${kind}diffc]] {
        lassign $box x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        if {[llength $strips] && abs([lindex $strips end 0] - $x) < 0.01} {
            lassign [lindex $strips end] strip_x low high
            lset strips end [list $strip_x [expr {min($low, $y0)}] [expr {max($high, $y1)}]]
        } else {
            lappend strips [list $x $y0 $y1]
        }
    }

    # met1 over each strip, as the last two values of the strip
    set metals [concat [mag_rects $file metal1] [mag_rects $file viali]]
    set strips [lmap strip $strips {
        lassign $strip x y0 y1
        set over [lmap box $metals {
            lassign $box a b d e
            if {$a > $x || $d < $x || $e < $y0 || $b > $y1} continue
            set box
        }]
        lassign [bounds $over] a m0 d m1
        list $x $y0 $y1 $m0 $m1
    }]

    set gates {}
    foreach box [mag_rects $file polycont] {
        lassign $box x0 y0 x1 y1
        lappend gates [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    set diffusion [bounds [concat [mag_rects $file ${kind}diff] [mag_rects $file ${kind}diffc] \
        [mag_rects $file ${kind}mos]]]
    set li [bounds [concat [mag_rects $file locali] [mag_rects $file ${kind}diffc] [mag_rects $file polycont]]]
    set metal [bounds $metals]
    set poly [bounds [concat [mag_rects $file poly] [mag_rects $file polycont] [mag_rects $file ${kind}mos]]]
    return [dict create cell $cell l $l strips $strips gates [lsort -real -index 0 $gates] \
        contact [bounds [mag_rects $file polycont]] diffusion $diffusion li $li metal $metal poly $poly]
}

# placed strips and gate contacts
proc at {device x y} {
    place [dict get $device cell] $x $y
    set strips [lmap strip [dict get $device strips] {
        lassign $strip strip_x y0 y1 m0 m1
        list [expr {$x + $strip_x}] [expr {$y + $y0}] [expr {$y + $y1}] [expr {$y + $m0}] [expr {$y + $m1}]
    }]
    set gates [lmap gate [dict get $device gates] {
        lassign $gate contact_x contact_y
        list [expr {$x + $contact_x}] [expr {$y + $contact_y}]
    }]
    return [dict create strips $strips gates $gates]
}

proc half_width {device} {
    lassign [dict get $device diffusion] x0 y0 x1 y1
    return [expr {max(-$x0, $x1)}]
}

proc strip_x {device index} {
    return [lindex [dict get $device strips] $index 0]
}

# where a line reaching a placed strip from below or from above ends, over
# the strip's whole met1
proc below {strip} {
    return [lindex $strip 4]
}

proc above {strip} {
    return [lindex $strip 3]
}

# The gate contact reaches a strip's line in li and rises there in met1,
# because met1 on the contact itself would sit too close to the other strip's line.
proc gate_tap {placed strip_x} {
    lassign [lindex [dict get $placed gates] 0] contact_x contact_y
    hbar li $contact_y 0.17 [expr {min($contact_x, $strip_x) - 0.085}] [expr {max($contact_x, $strip_x) + 0.085}]
    via mcon $strip_x $contact_y x
    return $contact_y
}

proc metal_line {x y0 y1} {
    vbar m1 $x $::m1_width $y0 $y1
}

# A short join from a strip to a via next to it takes the via's width, since
# a thin line between the two would leave notches narrower than met1 spacing.
proc metal_join {x y0 y1} {
    vbar m1 $x $::pad_width $y0 $y1
}

# A via on a gate line close to the gate contact is joined to the contact's
# pad in full width, since the notch between the two pads breaks met1 spacing.
proc gate_via {plan x y} {
    via via1 $x $y
    foreach tap [list [dict get $plan pmos_y] [dict get $plan nmos_y]] {
        if {abs($y - $tap) < 0.5} {
            vbar m1 $x 0.29 $tap $y
        }
    }
}

# closed tap ring with met1 on the sides named
proc tap_ring {tap contact x0 y0 x1 y1 metal_sides} {
    set width $::tap_width
    set sides [dict create \
        bottom [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        top [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        left [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        right [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    dict for {side box} $sides {
        rect $tap {*}$box
        rect li {*}$box
    }

    # Contacts stop short of the corners, as in the kit's own guard rings.
    set end [expr {$width + 0.3}]
    dict for {side box} $sides {
        lassign $box a b c d
        if {$side in {bottom top}} {
            rect $contact [expr {$a + $end}] $b [expr {$c - $end}] $d
        } else {
            rect $contact $a [expr {$b + $end}] $c [expr {$d - $end}]
        }
        if {$side in $metal_sides} {
            if {$side in {bottom top}} {
                rect m1 $a [expr {$b - 0.03}] $c [expr {$d + 0.03}]
                rect mcon [expr {$a + $end}] $b [expr {$c - $end}] $d
            } else {
                rect m1 [expr {$a - 0.03}] $b [expr {$c + 0.03}] $d
                rect mcon $a [expr {$b + $end}] $c [expr {$d - $end}]
            }
        }
    }
}

proc make_devices {} {
    global strip_cover input_cover
    foreach name {clock_p clock_n tail capacitor latch_p latch_n reset buffer_p buffer_n ready_p ready_n} {
        one_finger $name
    }
    set fingers [sizing input fingers]
    if {$fingers % 2 != 0} {
        fail "each side of the input pair is drawn as two halves, so its $fingers fingers must be even"
    }
    set finger_w [expr {double([sizing input w]) / $fingers}]
    set half_nf [expr {$fingers / 2}]
    set devices [dict create]

    # The lower row has gate contacts at both ends, so that g reaches its port
    # at the bottom edge through the poly instead of a route past the row. Its
    # tail strips keep met1 at the bottom and its x strips at the top, and the
    # upper row the other way round, each under its own bus.
    dict set devices input_low [device nssar_comp_input_low input \
        [list w $finger_w nf $half_nf topc 1 botc 1 \
            viadrn [cover bottom $input_cover] viasrc [cover top $input_cover]]]
    dict set devices input_high [device nssar_comp_input_high input \
        [list w $finger_w nf $half_nf topc 0 botc 1 \
            viadrn [cover top $input_cover] viasrc [cover bottom $input_cover]]]
    dict set devices capacitor [device nssar_comp_capacitor capacitor \
        [list w [sizing capacitor w] nf 1 topc 1 botc 0 \
            viadrn [cover bottom $strip_cover] viasrc [cover bottom $strip_cover]]]

    # PMOS row, gate contacts at the top facing the channel. The tail device
    # and the clock inverter stand as two mirrored halves in parallel, one on
    # each side, so that the two sides see the same layout.
    foreach {cell name w inner outer} [list \
        latch_p latch_p [sizing latch_p w] bottom top \
        buffer_p buffer_p [sizing buffer_p w] bottom top \
        ready_p ready_p [sizing ready_p w] bottom top \
        clock_p clock_p [half_of clock_p] bottom top \
        tail tail [half_of tail] bottom bottom] {
        dict set devices $cell [device nssar_comp_$cell $name \
            [list w $w nf 1 topc 1 botc 0 viagate 0 \
                viadrn [cover $inner $strip_cover] viasrc [cover $outer $strip_cover]]]
    }

    # NMOS row, gate contacts at the bottom except on the reset devices
    foreach {cell name w top inner outer} [list \
        latch_n latch_n [sizing latch_n w] 0 top bottom \
        buffer_n buffer_n [sizing buffer_n w] 0 top bottom \
        ready_n ready_n [sizing ready_n w] 0 top full \
        clock_n clock_n [half_of clock_n] 0 top full \
        reset_x reset [sizing reset w] 1 bottom top \
        reset_o reset [sizing reset w] 1 top bottom] {
        dict set devices $cell [device nssar_comp_$cell $name \
            [list w $w nf 1 topc $top botc [expr {1 - $top}] viagate 0 \
                viadrn [cover $inner $strip_cover] viasrc [cover $outer $strip_cover]]]
    }
    return $devices
}

proc gate_y {device side} {
    set ys [lmap gate [dict get $device gates] {lindex $gate 1}]
    return [expr {$side eq "top" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
}

proc gates_at {placed y} {
    return [lmap gate [dict get $placed gates] {
        if {abs([lindex $gate 1] - $y) > 0.01} continue
        set gate
    }]
}

# middle of a strip's met1
proc strip_metal {device index} {
    lassign [lindex [dict get $device strips] $index] x y0 y1 m0 m1
    return [expr {($m0 + $m1) / 2.0}]
}

# floorplan before drawing
proc floorplan {devices} {
    global tap_width well_past_tap diffusion_to_tap diffusion_space quad_gap dummy_space capacitor_space \
        cross_rows li_space rail_width tap_to_well jog_lift track_pitch riser_clear riser_space latch_space \
        tail_drop top_margin
    set low [dict get $devices input_low]
    set high [dict get $devices input_high]
    set capacitor [dict get $devices capacitor]
    set tail [dict get $devices tail]
    set plan [dict create]

    # Columns from the centre out, the latch halves on either side of the
    # centre line and twice the usual space apart, which eases the coupling
    # between the two sides' nodes. The x riser rises at the reset device of
    # x, and the tail half stands between it and the first buffer. The clock
    # inverter half stands next to the first buffer, which keeps clk and clk_b
    # short.
    set widest 0
    foreach name {latch_p latch_n reset_x reset_o buffer_p buffer_n ready_p ready_n clock_p clock_n} {
        set widest [expr {max($widest, [half_width [dict get $devices $name]])}]
    }
    set pitch [expr {2 * $widest + $diffusion_space}]
    set latch [expr {$widest + $latch_space / 2.0}]
    set reset_x [expr {$latch + $pitch}]
    set reset_o [expr {$reset_x + $pitch}]
    set riser [expr {$reset_x + [strip_x [dict get $devices reset_x] 0]}]
    set tail_half [half_width $tail]
    set tail_inner [expr {-[strip_x $tail 0]}]
    set tail_x [expr {max($latch + $widest + $diffusion_space + $tail_half, \
        $riser + $riser_clear + 0.115 + $tail_inner, $riser + $riser_space)}]
    set buffer [expr {max($reset_o + $pitch, $tail_x + $tail_half + $diffusion_space + $widest)}]
    set clock [expr {$buffer + $pitch}]
    set output [expr {$clock + $pitch}]
    set ready [expr {$output + $pitch}]
    foreach name {latch reset_x reset_o buffer output ready clock riser tail_x} {
        dict set plan $name [set $name]
    }
    dict set plan tail_drain [expr {$tail_x + [strip_x $tail 1]}]

    # quad, dummies and capacitors
    set half [half_width $low]
    set l [dict get $low l]
    set dummy [expr {$quad_gap / 2.0 + 2 * $half + $dummy_space + $l / 2.0}]
    set capacitor_half [half_width $capacitor]
    set capacitor_x [expr {$dummy + $l / 2.0 + $capacitor_space + $capacitor_half}]
    dict set plan half $half
    dict set plan dummy $dummy
    dict set plan capacitor_x $capacitor_x

    # ring and cell width
    set inner [expr {max($capacitor_x + $capacitor_half, $ready + $widest) + $diffusion_to_tap}]
    set centre [expr {$inner + $tap_width + $well_past_tap}]
    dict set plan ring_inner $inner
    dict set plan centre $centre
    dict set plan width [expr {2 * $centre}]

    # rows of the quad
    set n_ring_bottom $well_past_tap
    lassign [dict get $low li] a li_bottom
    set lower_y [expr {max($n_ring_bottom + $tap_width + $li_space - $li_bottom, \
        $n_ring_bottom + $tap_width + $::contact_to_tap + 0.085 - [gate_y $low bottom])}]
    set lower_bar [expr {$lower_y + [gate_y $low top]}]
    set upper_bar [expr {$lower_bar + $cross_rows}]
    set upper_y [expr {$upper_bar - [gate_y $high bottom]}]
    dict set plan n_ring_bottom $n_ring_bottom
    dict set plan lower_y $lower_y
    dict set plan upper_y $upper_y
    dict set plan lower_bar $lower_bar
    dict set plan upper_bar $upper_bar

    # buses on the strips' met1, tail on the even strips and x on the odd
    dict set plan tail_bus_lower [expr {$lower_y + [strip_metal $low 0]}]
    dict set plan x_bus_lower [expr {$lower_y + [strip_metal $low 1]}]
    dict set plan x_bus_upper [expr {$upper_y + [strip_metal $high 1]}]
    dict set plan tail_bus_upper [expr {$upper_y + [strip_metal $high 0]}]

    # The capacitors' gate contacts sit on the upper x buses, unless a tall
    # capacitor would then reach the ring, when it stands clear of the ring
    # and its contact steps down to the bus.
    lassign [dict get $capacitor li] a li_bottom
    lassign [dict get $capacitor diffusion] a diffusion_bottom
    set ring_top [expr {$n_ring_bottom + $tap_width}]
    dict set plan capacitor_y [expr {max([dict get $plan x_bus_upper] - [gate_y $capacitor top], \
        $ring_top + $li_space - $li_bottom, $ring_top + $diffusion_to_tap - $diffusion_bottom)}]

    # vdd rail, the jog of x above it and the PMOS row
    lassign [dict get $high metal] a b c quad_top
    lassign [dict get $capacitor metal] a b c capacitor_top
    set rail_bottom [expr {max($upper_y + $quad_top, [dict get $plan capacitor_y] + $capacitor_top) + 0.14}]
    set rail_top [expr {$rail_bottom + $rail_width}]
    set y_jog [expr {$rail_top + $jog_lift}]
    lassign [dict get $high diffusion] a b c upper_top
    set dummy_top [expr {$upper_y + $upper_top + 0.13}]
    set pmos_y 0
    foreach name {latch_p buffer_p ready_p clock_p} {
        set device [dict get $devices $name]
        lassign [dict get $device metal] a metal_bottom
        lassign [dict get $device poly] a poly_bottom
        set pmos_y [expr {max($pmos_y, $rail_top + 0.14 + [gate_y $device top] - $metal_bottom, \
            $dummy_top + 0.21 + [gate_y $device top] - $poly_bottom)}]
    }
    set latch_p [dict get $devices latch_p]
    set latch_bottom [lindex [dict get $latch_p strips] 0 1]
    set pmos_y [expr {max($pmos_y, $y_jog + 0.2 + [gate_y $latch_p top] - $latch_bottom)}]
    dict set plan dummy_top $dummy_top
    dict set plan rail_bottom $rail_bottom
    dict set plan rail_top $rail_top
    dict set plan y_jog $y_jog
    dict set plan pmos_y $pmos_y
    dict set plan tail_y [expr {$pmos_y - $tail_drop - [gate_y $tail top]}]

    # The channel is laid out symmetric about its middle. Each ring stands as
    # far from the gate contacts of its row, and each of the two tracks runs
    # over the middle of a ring, so that the latch nodes crossing on them see
    # the same surroundings.
    set ring_space [expr {0.085 + max($li_space, $::contact_to_tap, $::contact_to_p_tap)}]
    set n_ring_top [expr {$pmos_y + $ring_space}]
    set well_top [expr {$n_ring_top + $tap_width + $well_past_tap}]
    set p_ring_bottom [expr {$well_top + $tap_to_well}]
    set nmos_y [expr {$p_ring_bottom + $tap_width + $ring_space}]
    set channel_low [expr {$n_ring_top + $tap_width / 2.0}]
    set channel_high [expr {$p_ring_bottom + $tap_width / 2.0}]
    if {$channel_high - $channel_low < $track_pitch} {
        fail "the channel leaves no room for two tracks"
    }
    foreach name {latch_n buffer_n ready_n clock_n} {
        set device [dict get $devices $name]
        lassign [dict get $device li] a li_bottom
        if {$p_ring_bottom + $tap_width + $li_space > $nmos_y + $li_bottom - [gate_y $device bottom]} {
            fail "the channel leaves no room for the rings under $name"
        }
    }
    dict set plan channel_low $channel_low
    dict set plan channel_high $channel_high
    dict set plan nmos_y $nmos_y
    dict set plan n_ring_top $n_ring_top
    dict set plan well_top $well_top
    dict set plan p_ring_bottom $p_ring_bottom

    # the reset devices' strips start level with the latch's
    set latch_n [dict get $devices latch_n]
    set strip_bottom [expr {$nmos_y - [gate_y $latch_n bottom] + [lindex [dict get $latch_n strips] 0 1]}]
    set reset [dict get $devices reset_x]
    dict set plan reset_y [expr {$strip_bottom - [lindex [dict get $reset strips] 0 1]}]

    # tracks over the NMOS row, then the ring's top side
    set nmos_top 0
    foreach name {latch_n buffer_n ready_n clock_n} {
        set device [dict get $devices $name]
        lassign [dict get $device li] a b c li_top
        lassign [dict get $device metal] a b c metal_top
        set nmos_top [expr {max($nmos_top, $nmos_y - [gate_y $device bottom] + max($li_top, $metal_top))}]
    }
    foreach name {reset_x reset_o} {
        set device [dict get $devices $name]
        lassign [dict get $device li] a b c li_top
        set nmos_top [expr {max($nmos_top, [dict get $plan reset_y] + $li_top)}]
    }

    # The mid track runs lowest, where it screens the latch nodes from clk_b.
    set i 0
    foreach track {mid clock_b ready clock} {
        dict set plan top_$track [expr {$nmos_top + $top_margin + $i * $track_pitch}]
        incr i
    }
    set p_ring_top [expr {[dict get $plan top_clock] + $top_margin - 0.05}]
    dict set plan p_ring_top $p_ring_top
    dict set plan top [expr {$p_ring_top + $tap_width}]
    dict set plan edge [expr {$p_ring_top + $tap_width + $::implant_past_tap}]
    return $plan
}

# input cross quad, p lower left and upper right
proc draw_quad {devices plan} {
    global quad_gap g_jog g_step x_cross x_step track_width
    set c [dict get $plan centre]
    set half [dict get $plan half]
    set lower_y [dict get $plan lower_y]
    set upper_y [dict get $plan upper_y]
    set left [expr {$c - $quad_gap / 2.0 - $half}]
    set right [expr {$c + $quad_gap / 2.0 + $half}]
    set low [dict get $devices input_low]
    set high [dict get $devices input_high]
    set lower_p [at $low $left $lower_y]
    set lower_n [at $low $right $lower_y]
    set upper_n [at $high $left $upper_y]
    set upper_p [at $high $right $upper_y]

    # gate bars
    set y_bottom [expr {$lower_y + [gate_y $low bottom]}]
    set lower_bar [dict get $plan lower_bar]
    set upper_bar [dict get $plan upper_bar]
    set bars {}
    foreach placed [list $lower_p $lower_n] {
        set pads [lmap gate [gates_at $placed $y_bottom] {lindex $gate 0}]
        set first [tcl::mathfunc::min {*}$pads]
        set last [tcl::mathfunc::max {*}$pads]
        hbar m1 $y_bottom 0.23 [expr {$first - 0.115}] [expr {$last + 0.115}]
        lappend bars [expr {($first + $last) / 2.0}]
    }
    set left_ends [lmap placed [list $lower_p $upper_n] {
        set pads [lmap gate [dict get $placed gates] {lindex $gate 0}]
        expr {[tcl::mathfunc::min {*}$pads] - 0.115}
    }]
    set right_ends [lmap placed [list $lower_n $upper_p] {
        set pads [lmap gate [dict get $placed gates] {lindex $gate 0}]
        expr {[tcl::mathfunc::max {*}$pads] + 0.115}
    }]

    # g crossing, g_n over g_p in met2
    set x_g_p [expr {$c - $g_jog}]
    set x_g_n [expr {$c + $g_jog}]
    set x_g_n_upper [expr {$c - $g_jog - $g_step}]
    set y_mid [expr {($lower_bar + $upper_bar) / 2.0}]
    hbar m1 $lower_bar 0.23 [lindex $left_ends 0] [expr {$x_g_p + 0.115}]
    hbar m1 $lower_bar 0.23 [expr {$x_g_n - 0.115}] [lindex $right_ends 0]
    hbar m1 $upper_bar 0.23 [lindex $left_ends 1] [expr {$x_g_n_upper + 0.115}]
    hbar m1 $upper_bar 0.23 [expr {$x_g_p - 0.115}] [lindex $right_ends 1]
    vbar m1 $x_g_p 0.23 $lower_bar $upper_bar
    vbar m1 $x_g_n 0.23 $lower_bar $y_mid
    via via1 $x_g_n $y_mid
    hbar m2 $y_mid 0.26 $x_g_n_upper $x_g_n
    via via1 $x_g_n_upper $y_mid
    vbar m1 $x_g_n_upper 0.23 $y_mid $upper_bar

    # tail on even strips, x on odd
    set dummy [dict get $plan dummy]
    set tail_bus_lower [dict get $plan tail_bus_lower]
    set tail_bus_upper [dict get $plan tail_bus_upper]
    set x_bus_lower [dict get $plan x_bus_lower]
    set x_bus_upper [dict get $plan x_bus_upper]
    foreach placed [list $lower_p $lower_n] {
        set i 0
        foreach strip [dict get $placed strips] {
            via via1 [lindex $strip 0] [expr {$i % 2 ? $x_bus_lower : $tail_bus_lower}]
            incr i
        }
    }
    foreach placed [list $upper_n $upper_p] {
        set i 0
        foreach strip [dict get $placed strips] {
            via via1 [lindex $strip 0] [expr {$i % 2 ? $x_bus_upper : $tail_bus_upper}]
            incr i
        }
    }

    # tail buses, joined over the dummies
    set tail_reach [expr {max($dummy, [dict get $plan tail_drain])}]
    hbar m2 $tail_bus_lower 0.38 [expr {$c - $dummy}] [expr {$c + $dummy}]
    hbar m2 $tail_bus_upper 0.38 [expr {$c - $tail_reach - 0.14}] [expr {$c + $tail_reach + 0.14}]
    foreach y [list $tail_bus_lower $tail_bus_upper] {
        foreach x [list [expr {$c - $dummy}] [expr {$c + $dummy}]] {
            via via2 $x $y
        }
    }
    foreach x [list [expr {$c - $dummy}] [expr {$c + $dummy}]] {
        vbar m3 $x 0.3 $tail_bus_lower $tail_bus_upper
    }

    # x crossing. Each lower half rises in met3 beside the centre line on the
    # far side to its upper half. Both reach their risers on tracks half a
    # step above and below the buses, through stubs of the same length, so
    # that the two sides differ only in the height of that track.
    set lower_p_strips [dict get $lower_p strips]
    set lower_n_strips [dict get $lower_n strips]
    set inner_p [lindex $lower_p_strips end-1 0]
    set inner_n [lindex $lower_n_strips 1 0]
    set outer_p [lindex $lower_p_strips 1 0]
    set outer_n [lindex $lower_n_strips end-1 0]
    set y_p [expr {$x_bus_lower + $x_step / 2.0}]
    set y_n [expr {$x_bus_lower - $x_step / 2.0}]
    set riser_p [expr {$c + $x_cross}]
    set riser_n [expr {$c - $x_cross}]
    hbar m2 $x_bus_lower $track_width [expr {$outer_p - 0.13}] [expr {$inner_p + 0.13}]
    hbar m2 $x_bus_lower $track_width [expr {$inner_n - 0.13}] [expr {$outer_n + 0.13}]
    vbar m2 $inner_p $track_width $x_bus_lower $y_p
    vbar m2 $inner_n $track_width $y_n $x_bus_lower
    hbar m2 $y_p $track_width [expr {$inner_p - 0.13}] [expr {$riser_p + 0.14}]
    hbar m2 $y_n $track_width [expr {$riser_n - 0.14}] [expr {$inner_n + 0.13}]
    via via2 $riser_p $y_p
    via via2 $riser_n $y_n
    foreach x [list $riser_p $riser_n] {
        vbar m3 $x 0.3 [expr {$y_n - 0.17}] $x_bus_upper
        via via2 $x $x_bus_upper
    }

    # capacitors and the upper halves on the upper x buses
    set capacitor [dict get $devices capacitor]
    set capacitor_x [dict get $plan capacitor_x]
    set capacitor_y [dict get $plan capacitor_y]
    set capacitor_n [at $capacitor [expr {$c - $capacitor_x}] $capacitor_y]
    set capacitor_p [at $capacitor [expr {$c + $capacitor_x}] $capacitor_y]
    set reach [expr {[lindex [dict get $capacitor contact] 2] - 0.1}]
    set pad_n [expr {$c - $capacitor_x + $reach}]
    set pad_p [expr {$c + $capacitor_x - $reach}]
    lassign [lindex [dict get $capacitor_n gates] 0] a pad_y
    hbar m2 $x_bus_upper $track_width [expr {$pad_n - 0.13}] [expr {$riser_n + 0.14}]
    hbar m2 $x_bus_upper $track_width [expr {$riser_p - 0.14}] [expr {$pad_p + 0.13}]
    foreach pad [list $pad_n $pad_p] {
        via via1 $pad $pad_y
        if {$pad_y > $x_bus_upper} {
            vbar m2 $pad $track_width $x_bus_upper $pad_y
        }
    }

    return [dict create capacitor_n $capacitor_n capacitor_p $capacitor_p bars $bars y_bottom $y_bottom]
}

# one side, p as drawn and n when mirror_axis is set
proc draw_side {devices plan side} {
    global node_width track_width
    set c [dict get $plan centre]
    set pmos_y [dict get $plan pmos_y]
    set nmos_y [dict get $plan nmos_y]
    set vdd_rail [dict get $plan rail_bottom]
    set vss_ring [dict get $plan p_ring_top]
    set low [dict get $plan channel_low]
    set high [dict get $plan channel_high]
    set edge [dict get $plan edge]
    foreach track {clock_b clock mid ready} {
        set top_$track [dict get $plan top_$track]
    }

    # Each side owns one of the two tracks in the channel, the p side the
    # lower and the n side the upper. Its latch node crosses to the other side
    # on its own track, and its a node runs on the other.
    set own [expr {$side eq "p" ? $low : $high}]
    set other [expr {$side eq "p" ? $high : $low}]

    # devices, gate contacts facing the channel
    foreach column {latch buffer output ready clock} p {latch_p buffer_p buffer_p ready_p clock_p} \
        n {latch_n buffer_n buffer_n ready_n clock_n} {
        set x [expr {$c + [dict get $plan $column]}]
        set device [dict get $devices $p]
        set pmos($column) [at $device $x [expr {$pmos_y - [gate_y $device top]}]]
        set device [dict get $devices $n]
        set nmos($column) [at $device $x [expr {$nmos_y - [gate_y $device bottom]}]]
        lassign [dict get $pmos($column) strips] p_inner($column) p_outer($column)
        lassign [dict get $nmos($column) strips] n_inner($column) n_outer($column)
    }
    foreach column {reset_x reset_o} {
        set reset($column) [at [dict get $devices $column] [expr {$c + [dict get $plan $column]}] \
            [dict get $plan reset_y]]
    }

    # gates and drains through the channel
    foreach column {latch buffer output ready clock} {
        set x [lindex $p_inner($column) 0]
        metal_line $x [gate_tap $pmos($column) $x] [gate_tap $nmos($column) $x]
    }
    foreach column {latch buffer output clock} {
        metal_line [lindex $p_outer($column) 0] [above $p_outer($column)] [below $n_outer($column)]
    }

    # sources to the rail and the ring
    foreach column {buffer output ready clock} {
        metal_line [lindex $p_inner($column) 0] $vdd_rail [below $p_inner($column)]
    }
    foreach column {latch buffer output clock} {
        metal_line [lindex $n_inner($column) 0] [above $n_inner($column)] $vss_ring
    }

    # On the p side the ready NMOS drain meets the PMOS drain. On the n side
    # the NMOS outer strip is vss, and the PMOS drain ends in the channel.
    # Both sides rise to the ready track from there, and the p side on to the
    # top edge as the port.
    set x_ready [lindex $p_outer(ready) 0]
    if {$side eq "p"} {
        metal_line $x_ready [above $p_outer(ready)] [below $n_outer(ready)]
    } else {
        metal_line $x_ready [above $p_outer(ready)] $own
        metal_line [lindex $n_outer(ready) 0] [above $n_outer(ready)] $vss_ring
    }
    stack {via1 via2} $x_ready $own
    vbar m3 $x_ready 0.3 $own [expr {$side eq "p" ? $edge : $top_ready + 0.17}]
    via via2 $x_ready $top_ready
    set x [lindex $n_inner(ready) 0]
    metal_line $x [above $n_inner(ready)] $top_mid
    via via1 $x $top_mid

    # clock inverter half, clk down from its track and clk_b up to its own
    set x_clock [lindex $p_inner(clock) 0]
    gate_via $plan $x_clock $own
    via via2 $x_clock $own
    vbar m3 $x_clock 0.3 $own [expr {$top_clock + 0.17}]
    via via2 $x_clock $top_clock
    set x [lindex $n_outer(clock) 0]
    metal_line $x [above $n_outer(clock)] $top_clock_b
    via via1 $x $top_clock_b

    # reset devices, gates up to the clk_b track and sources to the ring
    foreach column {reset_x reset_o} drain {0 1} {
        lassign [dict get $reset($column) strips] inner outer
        set drain_strip [expr {$drain ? $outer : $inner}]
        set source_strip [expr {$drain ? $inner : $outer}]
        set x [lindex $drain_strip 0]
        metal_line $x [gate_tap $reset($column) $x] $top_clock_b
        via via1 $x $top_clock_b
        metal_line [lindex $source_strip 0] [above $source_strip] $vss_ring
    }

    # Each latch node joins its drain, its reset drain and its buffer gate in
    # met1 on the lower track, since no other line crosses the channel between
    # them. It crosses to the other side's latch gate in met2, the p side on
    # the lower track and the n side on the upper, with one via at each end.
    set latch_gate [lindex $p_inner(latch) 0]
    set latch_drain [lindex $p_outer(latch) 0]
    set buffer_gate [lindex $p_inner(buffer) 0]
    set strip [lindex [dict get $reset(reset_o) strips] 1]
    set other_gate [expr {2 * $c - $latch_gate}]
    metal_line [lindex $strip 0] $low [below $strip]
    hbar m1 $low $::m1_width [expr {$latch_drain - $::m1_width / 2.0}] [expr {$buffer_gate + $::m1_width / 2.0}]
    via via1 $latch_drain $own
    gate_via $plan $other_gate $own
    hbar m2 $own $node_width $other_gate $latch_drain

    # a track
    set a_drain [lindex $p_outer(buffer) 0]
    set out_gate [lindex $p_inner(output) 0]
    set ready_gate [lindex $p_inner(ready) 0]
    via via1 $a_drain $other
    gate_via $plan $out_gate $other
    gate_via $plan $ready_gate $other
    hbar m2 $other $track_width $a_drain $ready_gate

    # x riser beside the latch, from the upper x bus to the reset drain
    set x_source [lindex $p_inner(latch) 0]
    set x_riser [expr {$c + [dict get $plan riser]}]
    set y_jog [dict get $plan y_jog]
    metal_join $x_source $y_jog [below $p_inner(latch)]
    via via1 $x_source $y_jog
    hbar m2 $y_jog $track_width [expr {$x_source - 0.13}] [expr {$x_riser + 0.14}]
    via via2 $x_riser $y_jog
    set strip [lindex [dict get $reset(reset_x) strips] 0]
    set y_land [expr {[lindex $strip 1] - 0.2}]
    metal_join $x_riser $y_land [below $strip]
    stack {via1 via2} $x_riser $y_land
    set x_bus [dict get $plan x_bus_upper]
    via via2 $x_riser $x_bus
    vbar m3 $x_riser 0.3 $x_bus $y_land

    # tail half
    set tail [dict get $devices tail]
    set tail_placed [at $tail [expr {$c + [dict get $plan tail_x]}] [dict get $plan tail_y]]
    lassign [dict get $tail_placed strips] tail_source tail_drain
    metal_line [lindex $tail_source 0] $vdd_rail [below $tail_source]
    set x [lindex $tail_drain 0]
    set y_feed [expr {[lindex $tail_drain 1] - 0.2}]
    metal_join $x $y_feed [below $tail_drain]
    stack {via1 via2} $x $y_feed
    set tail_bus [dict get $plan tail_bus_upper]
    vbar m3 $x 0.3 $tail_bus $y_feed

    # A long tail half reaches down beside the bus's joint over the dummy,
    # and then lands on that joint's via in met3.
    set dummy [expr {$c + [dict get $plan dummy]}]
    if {abs($x - $dummy) < $::riser_space} {
        hbar m3 $tail_bus 0.34 [expr {min($x, $dummy) - 0.17}] [expr {max($x, $dummy) + 0.17}]
    } else {
        via via2 $x $tail_bus
    }
    lassign [lindex [dict get $tail_placed gates] 0] x y_gate
    stack {mcon via1 via2} $x $y_gate
    vbar m3 $x 0.3 $y_gate $top_clock_b
    via via2 $x $top_clock_b

    # output riser
    set x_out [lindex $p_outer(output) 0]
    stack {via1 via2} $x_out $own
    vbar m3 $x_out 0.3 $own $edge

    return [dict create clock_b [lindex $n_outer(clock) 0] clock $x_clock mid [lindex $n_inner(ready) 0] \
        ready $x_ready out $x_out]
}

proc build {} {
    global track_width
    set devices [make_devices]
    set plan [floorplan $devices]
    set c [dict get $plan centre]
    set width [dict get $plan width]
    set top [dict get $plan top]
    set edge [dict get $plan edge]
    set inner [dict get $plan ring_inner]
    set vdd_rail [dict get $plan rail_bottom]

    load nssar_comp -silent
    set ::mirror_axis ""
    set quad [draw_quad $devices $plan]

    # both sides
    set side [draw_side $devices $plan p]
    set ::mirror_axis $c
    draw_side $devices $plan n
    set ::mirror_axis ""

    # tracks over the NMOS row, and clk up to the top edge
    foreach track {clock_b clock mid ready} {
        set x [dict get $side $track]
        hbar m2 [dict get $plan top_$track] $track_width [expr {2 * $c - $x - 0.14}] [expr {$x + 0.14}]
    }
    set top_clock [dict get $plan top_clock]
    via via2 $c $top_clock
    vbar m3 $c 0.3 $top_clock $edge

    # rings, well and the vdd rail
    set x0 [expr {$c - $inner - $::tap_width}]
    set x1 [expr {$c + $inner + $::tap_width}]
    set n_ring_top [expr {[dict get $plan n_ring_top] + $::tap_width}]
    tap_ring nsubdiff nsubdiffcont $x0 [dict get $plan n_ring_bottom] $x1 $n_ring_top {left right}
    tap_ring psubdiff psubdiffcont $x0 [dict get $plan p_ring_bottom] $x1 $top {left right top}
    rect nwell 0 0 $width [dict get $plan well_top]
    rect m1 $x0 $vdd_rail $x1 [dict get $plan rail_top]

    # dummy poly tied to vdd
    set l [dict get $devices input_low l]
    set poly_top [dict get $plan dummy_top]
    set y_tie [expr {[dict get $plan n_ring_bottom] + $::tap_width + 0.15 + 0.165}]
    foreach x [list [expr {$c - [dict get $plan dummy]}] [expr {$c + [dict get $plan dummy]}]] {
        vbar poly $x $l $y_tie $poly_top
        rect poly [expr {$x - 0.165}] [expr {$y_tie - 0.165}] [expr {$x + 0.165}] [expr {$y_tie + 0.165}]
        rect polycont [expr {$x - 0.085}] [expr {$y_tie - 0.085}] [expr {$x + 0.085}] [expr {$y_tie + 0.085}]
        vbar li $x 0.17 [dict get $plan n_ring_bottom] [expr {$y_tie + 0.165}]
    }

    # capacitors to the ring
    foreach name {capacitor_n capacitor_p} sign {-1 1} {
        set placed [dict get $quad $name]
        set bottoms [lmap strip [dict get $placed strips] {lindex $strip 1}]
        set y_bar [expr {[tcl::mathfunc::min {*}$bottoms] - 0.35}]
        foreach strip [dict get $placed strips] {
            metal_line [lindex $strip 0] $y_bar [below $strip]
        }
        set strip_xs [lmap strip [dict get $placed strips] {lindex $strip 0}]
        if {$sign < 0} {
            hbar m1 $y_bar 0.23 $x0 [expr {[tcl::mathfunc::max {*}$strip_xs] + 0.115}]
        } else {
            hbar m1 $y_bar 0.23 [expr {[tcl::mathfunc::min {*}$strip_xs] - 0.115}] $x1
        }
    }

    # ports
    set y_bottom [dict get $quad y_bottom]
    foreach name {g_p g_n} x [dict get $quad bars] index {1 2} {
        via via1 $x $y_bottom
        vbar m2 $x 0.26 0 $y_bottom
        port_label $name m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3 $index
    }
    set x_out [dict get $side out]
    set tops [list $c [expr {2 * $c - $x_out}] $x_out [dict get $side ready]]
    foreach name {clk out_p out_n ready} x $tops index {3 4 5 6} {
        port_label $name m3 [expr {$x - 0.15}] [expr {$edge - 0.3}] [expr {$x + 0.15}] $edge $index
    }
    set y_vdd [expr {($vdd_rail + [dict get $plan n_ring_bottom]) / 2.0}]
    port_label vdd m1 [expr {$x0 - 0.03}] [expr {$y_vdd - 0.5}] [expr {$x0 + 0.2}] [expr {$y_vdd + 0.5}] 7
    set y_vss [expr {([dict get $plan p_ring_bottom] + $top) / 2.0}]
    port_label vss m1 [expr {$x0 - 0.03}] [expr {$y_vss - 0.3}] [expr {$x0 + 0.2}] [expr {$y_vss + 0.3}] 8

    gds write nssar_comp.gds
    foreach cell [cellname list children nssar_comp] {
        load $cell
        save $cell
    }
    load nssar_comp
    save nssar_comp
    puts "nssar_comp: [format %.2f $width] um by [format %.2f $edge] um"
}

# Magic saves crash backups on a timer and checks DRC in the background
# while cells change, so both are stopped for a batch run.
crashbackups stop
drc off
snap internal
if {[catch {
    source build/layout/sizing.tcl
    source layout/draw.tcl
    cd build/layout

    # load reads a cell from disk when its file exists, so old cells go first
    file delete {*}[glob -nocomplain nssar_comp*.mag]
    build
} message]} {
    puts stderr "nssar_comp: $message"
    exit 1
}
quit -noprompt
