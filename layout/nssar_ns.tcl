# array pitch
set capm_spacing 0.9
set line_width 0.3
set g_gap 3.0
set b_gap 2.0
set c_columns 8
set b_columns 4

# shield
set ring 1.0
set margin 1.2
set bar_to_ring 1.5
set route_width 0.33
set wall_space 0.5
set wall_width 0.5

# switches and their wiring, with heights above the shield ring's top
set s4_lift 0.5
set row_lift 3.2
set track_pitch 0.75
set track_width 0.34
set device_gap 0.6
set bus_width 0.34
set bus_pitch 0.7
set riser_pitch 0.7
set riser_least 1.2
set clocks {s1 s2 s3 s3_b s4}

proc finger_width {name} {
    return [expr {double([set ::${name}_w]) / [set ::${name}_fingers]}]
}

# the switches, each in a cell of its own with its guard ring
proc make_devices {} {
    foreach name {s1 s2 s4} {
        if {[set ::${name}_fingers] != 1} {
            fail "$name is drawn with one finger, the record asks for [set ::${name}_fingers]"
        }
    }
    foreach name {s3_n s3_p} {
        if {[set ::${name}_fingers] % 2 != 0} {
            fail "$name needs an even number of fingers"
        }
    }
    set devices {}
    foreach name {s1 s2 s3_n s3_p s4} {
        dict set devices $name [transistor nssar_ns_$name [set ::${name}_device] \
            [list w [finger_width $name] l [set ::${name}_l] nf [set ::${name}_fingers] botc 0]]
    }
    return $devices
}

# place a device centred at x y and give where its contacts and rings lie
proc at {device x y} {
    set sd {}
    foreach strip [dict get $device sd] {
        lassign $strip sx sy y0 y1
        lappend sd [list [expr {$x + $sx}] [expr {$y + $sy}] [expr {$y + $y0}] [expr {$y + $y1}]]
    }
    set top {}
    set bottom {}
    foreach gate [dict get $device gates] {
        lassign $gate gx gy
        if {$gy > 0} {
            lappend top [list [expr {$x + $gx}] [expr {$y + $gy}]]
        } else {
            lappend bottom [list [expr {$x + $gx}] [expr {$y + $gy}]]
        }
    }
    lassign [dict get $device ring] r0 r1 r2 r3
    set placed [dict create x $x y $y sd $sd top $top bottom $bottom \
        ring [list [expr {$x + $r0}] [expr {$y + $r1}] [expr {$x + $r2}] [expr {$y + $r3}]]]
    if {[llength [dict get $device well]]} {
        lassign [dict get $device well] w0 w1 w2 w3
        dict set placed well [list [expr {$x + $w0}] [expr {$y + $w1}] [expr {$x + $w2}] [expr {$y + $w3}]]
    }
    place [dict get $device cell] $x $y
    return $placed
}

# drop from a source or drain down to a track, on met2, with its via2 there
proc drop {strip track} {
    lassign $strip x y y0 y1
    set top [expr {$y0 + 0.17}]
    via via1 $x $top
    vbar m2 $x 0.26 $track $top
    via via2 $x $track
}

# a gate to its clock bus on met1
proc rise {gate bus} {
    lassign $gate x y
    vbar m1 $x 0.26 [expr {$y - 0.115}] $bus
    via via1 $x $bus
}

# tie a source to the guard ring below it
proc tie_down {strip ring} {
    lassign $strip x y y0 y1
    set li [expr {[lindex $ring 1] + 0.085}]
    vbar m1 $x 0.26 $li $y0
    via mcon $x $li
}

# join two guard rings side by side in local interconnect
proc bridge {left right} {
    set y [expr {max([lindex $left 1], [lindex $right 1]) + 0.4}]
    rect li [lindex $left 2] $y [lindex $right 0] [expr {$y + 0.3}]
}

# one side, p as drawn and n when mirror_axis is set
proc draw_side {devices unit} {
    global margin ring route_width wall_space wall_width track_width device_gap

    # cC0 with its g lines joined at the top
    place nssar_ns_cc0 $margin $margin
    set cc [dict get $::arrays cc0]
    set x_g [expr {$margin + [lindex [dict get $cc lines] end]}]
    set bar_top [expr {$margin + [lindex [dict get $cc bar] 1]}]
    set plates_top [expr {$margin + [dict get $cc height]}]
    set ring_top [expr {$bar_top + $::bar_to_ring + $ring}]
    set half [expr {2 * $margin + [dict get $cc width]}]
    set band $ring_top

    # vss ring on met4 over the bottom plates' met3, open for the g port and the route to S4
    set opening [expr {$route_width / 2.0 + $wall_space}]
    rect m3 0 0 $margin $plates_top
    rect m3 [expr {$half - $margin}] 0 $half $plates_top
    rect m3 0 0 $half $margin
    rect m4 0 0 $ring $ring_top
    rect m4 [expr {$half - $ring}] 0 $half $ring_top
    rect m4 0 [expr {$ring_top - $ring}] [expr {$x_g - $opening}] $ring_top
    rect m4 [expr {$x_g + $opening}] [expr {$ring_top - $ring}] $half $ring_top
    rect m4 0 0 [expr {$x_g - $opening}] $ring
    rect m4 [expr {$x_g + $opening}] 0 $half $ring
    set near 0.15
    set far [expr {$ring - 0.15}]
    rect via3 $near $near $far [expr {$plates_top - 0.2}]
    rect via3 [expr {$half - $far}] $near [expr {$half - $near}] [expr {$plates_top - 0.2}]
    rect via3 [expr {$far + 0.3}] $near [expr {$x_g - $opening - 0.15}] $far
    rect via3 [expr {$x_g + $opening + 0.15}] $near [expr {$half - $far - 0.3}] $far

    # g port at the bottom edge, between the ring's ends, over the vss met3
    set first [expr {$margin + [lindex [dict get $cc span] 0]}]
    vbar m4 $x_g $::line_width 0 $first

    # S4 right above the array, its source over the innermost g line
    set s4 [dict get $devices s4]
    lassign [lindex [dict get $s4 sd] end] s4_sx
    lassign [dict get $s4 ring] r0 r1 r2 r3
    set s4_x [expr {$x_g - $s4_sx}]
    set s4_y [expr {$band + $::s4_lift - $r1}]
    set S4 [at $s4 $s4_x $s4_y]
    lassign [dict get $S4 sd] s4_b s4_g
    set stack_y [expr {[lindex $s4_g 2] + 0.2}]
    stack {via1 via2 via3} $x_g $stack_y
    vbar m4 $x_g $route_width [expr {$bar_top - 0.1}] $stack_y

    # walls beside the g route and vss met3 under it
    lassign [dict get $S4 ring] q0 q1 q2 q3
    set wall_in $opening
    set wall_out [expr {$opening + $wall_width}]
    foreach sign {-1 1} {
        rect m4 [expr {$x_g + $sign * $wall_in}] [expr {$ring_top - $ring}] \
            [expr {$x_g + $sign * $wall_out}] $q3
    }
    set plane_top [expr {$stack_y - 0.25 - 0.3}]
    rect m3 [expr {$x_g - $wall_out}] [expr {$ring_top - $ring}] [expr {$x_g + $wall_out}] $plane_top
    set landing [expr {0.25 + 0.3}]
    foreach sign {-1 1} {
        rect m3 [expr {$x_g + $sign * $landing}] $plane_top [expr {$x_g + $sign * $wall_out}] \
            [expr {$stack_y + $landing + 0.3}]
    }
    rect m3 [expr {$x_g - $wall_out}] [expr {$stack_y + $landing}] [expr {$x_g + $wall_out}] \
        [expr {$stack_y + $landing + 0.3}]
    foreach sign {-1 1} {
        rect via3 [expr {$x_g + $sign * ($wall_in + 0.05)}] [expr {$ring_top - $ring + 0.05}] \
            [expr {$x_g + $sign * ($wall_out - 0.05)}] [expr {$plane_top - 0.05}]
    }

    # the NMOS guard rings reach vss through a stack into the inner wall
    set tie_x [expr {$x_g + ($wall_in + $wall_out) / 2.0}]
    set tie_y [expr {($q1 + $q3) / 2.0}]
    rect li $q2 [expr {$tie_y - 0.15}] [expr {$tie_x + 0.1}] [expr {$tie_y + 0.15}]
    stack {mcon via1 via2 via3} $tie_x $tie_y

    # the same stack's met2 runs down beside the g contact, at met2 spacing
    set side_x [expr {$x_g + 0.14 + 0.14 + 0.13}]
    vbar m2 $side_x 0.26 [expr {$stack_y - 0.3}] $tie_y
    hbar m2 $tie_y 0.26 $side_x $tie_x

    # the rest of the row, outward from S4
    set row_y [expr {$band + $::row_lift}]
    set x [expr {$q0 - $device_gap}]
    foreach name {s2 s1 s3_n} {
        set device [dict get $devices $name]
        lassign [dict get $device ring] r0 r1 r2 r3
        set placed($name) [at $device [expr {$x - $r2}] [expr {$row_y - $r1}]]
        set x [expr {[lindex [dict get $placed($name) ring] 0] - $device_gap}]
    }
    set S2 $placed(s2)
    set S1 $placed(s1)
    set S3N $placed(s3_n)
    bridge [dict get $S2 ring] [dict get $S4 ring]
    bridge [dict get $S1 ring] [dict get $S2 ring]
    bridge [dict get $S3N ring] [dict get $S1 ring]

    # At this length the generator puts S3N's gate contacts alternately at
    # the top and bottom, so the bottom ones loop round its outer side on met1.
    lassign [dict get $S3N ring] n0 n1 n2 n3
    set loop_x [expr {$n0 - 0.45}]
    set loop_y [expr {$n1 - 0.35}]
    set s3p [dict get $devices s3_p]
    lassign [dict get $s3p well] w0 w1 w2 w3
    set s3p_x [expr {$loop_x - 0.13 - 0.5 - $w2}]
    set S3P [at $s3p $s3p_x [expr {$row_y - [lindex [dict get $s3p ring] 1]}]]

    # tracks under the row: top, a and b
    set track_b [expr {$band + $::track_pitch}]
    set track_a [expr {$band + 2 * $::track_pitch}]
    set track_top [expr {$band + 3 * $::track_pitch}]

    # clock buses over the row
    set device_top 0
    foreach placed_device [list $S4 $S2 $S1 $S3N $S3P] {
        set device_top [expr {max($device_top, [lindex [dict get $placed_device ring] 3])}]
    }
    set bus0 [expr {$device_top + 0.8}]
    set bus [dict create]
    set i 0
    foreach clock $::clocks {
        dict set bus $clock [expr {$bus0 + $i * $::bus_pitch}]
        incr i
    }
    foreach gate [dict get $S4 top] { rise $gate [dict get $bus s4] }
    foreach gate [dict get $S2 top] { rise $gate [dict get $bus s2] }
    foreach gate [dict get $S1 top] { rise $gate [dict get $bus s1] }
    foreach gate [dict get $S3N top] { rise $gate [dict get $bus s3] }
    foreach gate [dict get $S3P top] { rise $gate [dict get $bus s3_b] }
    foreach gate [dict get $S3N bottom] {
        lassign $gate gx gy
        vbar m1 $gx 0.26 $loop_y [expr {$gy + 0.115}]
        hbar m1 $loop_y 0.26 [expr {$loop_x - 0.13}] [expr {$gx + 0.13}]
    }
    if {[llength [dict get $S3N bottom]]} {
        rise [list $loop_x $loop_y] [dict get $bus s3]
    }

    # b: S4 and S2 drains, then along the lowest track to bC0
    lassign [dict get $S2 sd] s2_vss s2_b
    set link_y [expr {[lindex $s4_b 3] - 0.17}]
    via via1 [lindex $s4_b 0] $link_y
    hbar m2 $link_y 0.26 [lindex $s2_b 0] [lindex $s4_b 0]
    drop $s2_b $track_b
    tie_down $s2_vss [dict get $S2 ring]

    # a: S1 and the outer strips of S3N and S3P; top: their inner strips
    lassign [dict get $S1 sd] s1_a s1_vss
    tie_down $s1_vss [dict get $S1 ring]
    drop $s1_a $track_a
    set tops {}
    foreach placed_device [list $S3N $S3P] {
        set i 0
        foreach strip [dict get $placed_device sd] {
            if {$i % 2 == 0} {
                drop $strip $track_a
            } else {
                drop $strip $track_top
                lappend tops [lindex $strip 0]
            }
            incr i
        }
    }
    set top_x0 [expr {min([tcl::mathfunc::min {*}$tops], $loop_x) - 0.17}]
    set top_x1 [expr {max([tcl::mathfunc::max {*}$tops], $loop_x) + 0.17}]
    hbar m3 $track_top $track_width $top_x0 $top_x1

    # bC0 sits high enough that the a track keeps capm.11's distance from its
    # plates, and its b bar comes down to the lowest track on met4
    set bc [dict get $::arrays bc0]
    set plate_w [expr {[dict get $unit w] + 2 * [dict get $unit rim]}]
    set bc_y [expr {$track_a + $track_width / 2.0 + 1.34 - [dict get $unit rim] + 0.05}]
    set bc_x $margin
    place nssar_ns_bc0 $bc_x $bc_y
    set bc_right [expr {$bc_x + [dict get $bc width]}]
    lassign [dict get $S3P ring] p0 p1 p2 p3
    set vdd_x [expr {$p0 + 0.085}]
    if {$bc_right > [lindex [dict get $S3P well] 0] - 1.0} {
        fail "bC0 runs into S3P"
    }
    set b_line [expr {$bc_x + [lindex [dict get $bc lines] end]}]
    hbar m3 $track_b $track_width [expr {$b_line - 0.17}] [expr {[lindex $s2_b 0] + 0.17}]
    via via3 $b_line $track_b x
    vbar m4 $b_line $::line_width $track_b [expr {$bc_y + [lindex [dict get $bc bar] 1]}]
    rect m3 [expr {$bc_right - $plate_w}] [expr {$track_a - 0.17}] $bc_right [expr {$bc_y + 1.0}]
    hbar m3 $track_a $track_width [expr {$bc_right - 0.17}] [expr {[lindex $s1_a 0] + 0.17}]

    # top up to the cell's top edge on met4
    set top_x [expr {($top_x0 + $top_x1) / 2.0}]
    via via3 $top_x $track_top x

    # vdd ties S3P's well ring from its outer side
    via mcon $vdd_x [expr {($p1 + $p3) / 2.0}]

    set cell_top [expr {$bc_y + [dict get $bc height] + [dict get $bc joint]}]
    return [dict create half $half band $band x_g $x_g top_x $top_x track_top $track_top \
        vdd_x $vdd_x vdd_y [expr {($p1 + $p3) / 2.0}] bus $bus cell_top $cell_top \
        bus_x0 [expr {[lindex [dict get $S3P top] 0 0] - 0.4}]]
}

proc build {} {
    global b c unit_w unit_l

    set devices [make_devices]
    set unit [capacitor_unit nssar_ns_unit $unit_w $unit_l]
    set ::arrays [dict create]
    dict set ::arrays cc0 [capacitor_array nssar_ns_cc0 $unit $c $::c_columns $::g_gap top]
    dict set ::arrays bc0 [capacitor_array nssar_ns_bc0 $unit $b $::b_columns $::b_gap bottom]

    load nssar_ns -silent
    set ::mirror_axis ""
    set side [draw_side $devices $unit]
    set centre [dict get $side half]
    set ::mirror_axis $centre
    draw_side $devices $unit
    set ::mirror_axis ""

    # shared clock buses, with risers to the top edge at the centre
    # A short bC0 leaves the top edge just above the highest bus, so the edge
    # is raised until the riser from that bus holds met3's minimum area.
    set highest [tcl::mathfunc::max {*}[dict values [dict get $side bus]]]
    set top [expr {max([dict get $side cell_top], $highest + $::riser_least)}]
    set bus_x0 [dict get $side bus_x0]
    set i 0
    foreach clock $::clocks {
        set y [dict get $side bus $clock]
        hbar m2 $y $::bus_width $bus_x0 [expr {2 * $centre - $bus_x0}]
        set x [expr {$centre + ($i - 2) * $::riser_pitch}]
        via via2 $x $y x
        vbar m3 $x 0.3 $y $top
        port_label $clock m3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top [expr {5 + $i}]
        incr i
    }

    # vdd across the top, down to both wells
    set vdd_y [expr {$top - 0.6}]
    set vdd_x [dict get $side vdd_x]
    hbar m2 $vdd_y 0.4 [expr {$vdd_x - 0.2}] [expr {2 * $centre - $vdd_x + 0.2}]
    foreach x [list $vdd_x [expr {2 * $centre - $vdd_x}]] {
        vbar m1 $x 0.26 [dict get $side vdd_y] $vdd_y
        via via1 $x $vdd_y
    }
    port_label vdd m2 [expr {$centre - 0.2}] [expr {$vdd_y - 0.2}] [expr {$centre + 0.2}] [expr {$vdd_y + 0.2}] 10

    # top and g on each side
    set x_g [dict get $side x_g]
    set top_x [dict get $side top_x]
    set index 1
    foreach suffix {p n} x_top [list $top_x [expr {2 * $centre - $top_x}]] \
        x_port [list $x_g [expr {2 * $centre - $x_g}]] {
        vbar m4 $x_top 0.4 [dict get $side track_top] $top
        port_label top_$suffix m4 [expr {$x_top - 0.2}] [expr {$top - 0.3}] [expr {$x_top + 0.2}] $top $index
        port_label g_$suffix m4 [expr {$x_port - 0.15}] 0 [expr {$x_port + 0.15}] 0.3 [expr {$index + 2}]
        incr index
    }
    port_label vss m4 0 [expr {[dict get $side band] - 1.0}] 1.0 [dict get $side band] 11

    gds write nssar_ns.gds
    foreach cell {nssar_ns_unit nssar_ns_cc0 nssar_ns_bc0 nssar_ns} {
        load $cell
        save $cell
    }
}

# Magic saves crash backups on a timer and checks DRC in the background
# while cells change, so both are stopped for a batch run.
crashbackups stop
drc off
snap internal
if {[catch {
    source build/layout/sizing.tcl
    source layout/draw.tcl
    source layout/capacitors.tcl
    cd build/layout

    # load reads a cell from disk when its file exists, so old cells go first
    file delete {*}[glob -nocomplain nssar_ns*.mag]
    build
} message]} {
    puts stderr "nssar_ns: $message"
    exit 1
}
quit -noprompt
