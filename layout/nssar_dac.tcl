# array pitch
# Plates of different nets keep capm.11's 1.34 um from each other's capm,
# so every gap between plates is at least 1.14 um.
set dac_pair_gap 1.2
set dac_narrow_gap 1.2
set dac_row_gap 1.84
set dac_tab 0.3
set dac_line_width 0.3
set dac_slot_pitch 0.42
set dac_track_width 0.2

# bands, bars and buses
set dac_band 2.0
set dac_bar_width 0.6
set dac_bar_lift 0.6
set dac_bus_width 0.4
set dac_bus_pitch 0.7
set dac_spine_width 0.5
set dac_spine_space 1.0
set dac_channel_width 0.5
set dac_edge 1.5

# An active unit is the MIM unit with its met3 plate grown on the south side,
# where via2 drops to its bit track. A dummy has the same plates and ties its
# top plate to its own bottom plate with a via3 on that tab.
proc dac_units {w l} {
    set units {}
    foreach {cell kind} {nssar_dac_unit active nssar_dac_dummy dummy} {
        set unit [capacitor_unit $cell $w $l]
        lassign [dict get $unit centre] ux uy
        lassign [dict get $unit contact] kx ky
        set rim [dict get $unit rim]
        set pad [dict get $unit pad]
        load $cell
        set x0 [expr {$ux - $w / 2.0 - $rim}]
        set x1 [expr {$ux + $w / 2.0 + $rim}]
        set y0 [expr {$uy - $l / 2.0 - $rim}]
        rect m3 $x0 [expr {$y0 - $::dac_tab}] $x1 $y0
        if {$kind eq "dummy"} {
            set via_y [expr {$uy - $l / 2.0 - 0.25}]
            via via3 $kx $via_y
            vbar m4 $kx 0.34 $via_y [expr {$ky + $pad}]
        }
        save $cell
        dict set units $kind $unit
    }
    return $units
}

# ports of nssar_ns in um, read from its saved cell
proc mag_labels {file} {
    set found {}
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^rlabel (\S+) (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> layer a b c d name]} {
            dict set found $name [list $layer [expr {($a + $c) / 2.0 * $::grid}] [expr {($b + $d) / 2.0 * $::grid}]]
        }
    }
    close $channel
    return $found
}

# Places the unit with its capm centred at x y. West columns of a pair are
# flipped so that every contact faces the pair's line.
proc place_unit {unit x y flip} {
    lassign [dict get $unit centre] ux uy
    if {$flip} {
        set ox [internal [expr {$x + $ux}]]
        set orientation h
    } else {
        set ox [internal [expr {$x - $ux}]]
        set orientation 0
    }
    set oy [internal [expr {$y - $uy}]]
    box values $ox $oy $ox $oy
    getcell [dict get $unit cell] $orientation child 0 0 parent $ox $oy
}

proc contact_x {unit x flip} {
    lassign [dict get $unit centre] ux uy
    lassign [dict get $unit contact] kx ky
    if {$flip} {
        return [expr {$x + $ux - $kx}]
    }
    return [expr {$x - $ux + $kx}]
}

# Both DACs in one array with a ring of dummies. top_offset puts the top
# plate ports that far either side of the centre, where nssar_ns has its own.
proc draw_dac {top_offset} {
    global unit_w unit_l dac_columns dac_rows dac_units bits
    global dac_pair_gap dac_narrow_gap dac_row_gap dac_line_width dac_slot_pitch dac_track_width
    global dac_band dac_bar_width dac_bar_lift dac_bus_width dac_bus_pitch dac_spine_width
    global dac_spine_space dac_channel_width dac_edge

    set units [dac_units $unit_w $unit_l]
    set unit [dict get $units active]
    set rim [dict get $unit rim]
    set pad [dict get $unit pad]
    set plate_w [expr {$unit_w + 2 * $rim}]
    set pair_pitch [expr {2 * $plate_w + $dac_pair_gap + $dac_narrow_gap}]
    set pitch_y [expr {$unit_l + $dac_row_gap}]
    set columns $dac_columns
    set rows $dac_rows
    if {$columns % 4 != 0 || $rows % 2 != 0} {
        fail "a $columns by $rows array does not split into quadrants of column pairs"
    }
    if {$rows * $dac_slot_pitch > $plate_w} {
        fail "the tracks of $rows rows do not fit under a unit $plate_w um wide"
    }

    load nssar_dac -silent

    # capm centre of each grid column and row, the ring at 0 and at the far end
    set xs {}
    lappend xs [expr {-$dac_narrow_gap - $plate_w / 2.0}]
    for {set pair 0} {$pair < $columns / 2} {incr pair} {
        lappend xs [expr {$pair * $pair_pitch + $plate_w / 2.0}]
        lappend xs [expr {$pair * $pair_pitch + $plate_w * 1.5 + $dac_pair_gap}]
    }
    lappend xs [expr {($columns / 2) * $pair_pitch + $plate_w / 2.0}]
    set ys {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        lappend ys [expr {$row * $pitch_y}]
    }
    set centre_x [expr {($columns / 4) * $pair_pitch - $dac_narrow_gap / 2.0}]
    set centre_y [expr {($rows + 1) / 2.0 * $pitch_y}]
    set left [expr {[lindex $xs 0] - $plate_w / 2.0}]
    set right [expr {[lindex $xs end] + $plate_w / 2.0}]
    set plate_bottom [expr {[lindex $ys 0] - $unit_l / 2.0 - $rim - $::dac_tab}]
    set plate_top [expr {[lindex $ys end] + $unit_l / 2.0 + $rim}]
    set lines {}
    for {set pair 0} {$pair < $columns / 2} {incr pair} {
        lappend lines [expr {$pair * $pair_pitch + $plate_w + $dac_pair_gap / 2.0}]
    }

    # active units, their stubs and their tracks
    set tracks {}
    foreach entry $dac_units {
        lassign $entry column row side net
        set grid_column [expr {$column + 1}]
        set x [lindex $xs $grid_column]
        set y [lindex $ys [expr {$row + 1}]]
        set flip [expr {$grid_column % 2 == 1}]
        place_unit $unit $x $y $flip
        set line [lindex $lines [expr {$column / 2}]]
        set contact [contact_x $unit $x $flip]
        rect m4 [expr {min($line, $contact - $pad)}] [expr {$y - $pad}] \
            [expr {max($line, $contact + $pad)}] [expr {$y + $pad}]
        set name [expr {$net eq "spare" ? "vdd" : "${net}_$side"}]
        set slot [expr {$x + ($row - ($rows - 1) / 2.0) * $dac_slot_pitch}]
        set via_y [expr {$y - $unit_l / 2.0 - 0.25}]
        via via2 $slot $via_y
        lappend tracks [list $slot $via_y $name]
    }

    # dummy ring, its plates joined in met3 along the ring
    set dummy [dict get $units dummy]
    set last_column [expr {$columns + 1}]
    set last_row [expr {$rows + 1}]
    for {set grid_column 0} {$grid_column <= $last_column} {incr grid_column} {
        for {set grid_row 0} {$grid_row <= $last_row} {incr grid_row} {
            if {$grid_column in [list 0 $last_column] || $grid_row in [list 0 $last_row]} {
                set flip [expr {$grid_column % 2 == 1 || $grid_column == $last_column}]
                place_unit $dummy [lindex $xs $grid_column] [lindex $ys $grid_row] $flip
            }
        }
    }
    foreach y [list [lindex $ys 0] [lindex $ys end]] {
        rect m3 $left [expr {$y - $unit_l / 2.0 - $rim - $::dac_tab}] $right [expr {$y + $unit_l / 2.0 + $rim}]
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect m3 [expr {$x - $plate_w / 2.0}] $plate_bottom [expr {$x + $plate_w / 2.0}] $plate_top
    }

    # vss bands beyond the dummy rows, under the top plate bars
    set band_top [expr {$plate_top + $dac_band}]
    set band_bottom [expr {$plate_bottom - $dac_band}]
    rect m3 $left $plate_top $right $band_top
    rect m3 $left $band_bottom $right $plate_bottom

    # top plate lines: the upper half rises to its bar, the lower half falls to its bar
    set split_y $centre_y
    set upper_bar [expr {$plate_top + $dac_bar_lift}]
    set lower_bar [expr {$plate_bottom - $dac_bar_lift}]
    foreach line $lines {
        vbar m4 $line $dac_line_width [expr {$split_y + 0.15}] [expr {$upper_bar + $dac_bar_width}]
        vbar m4 $line $dac_line_width [expr {$lower_bar - $dac_bar_width}] [expr {$split_y - 0.15}]
    }

    # bars: upper left n, upper right p, lower left p, lower right n
    set spine_left [expr {$left - $dac_spine_space - $dac_spine_width / 2.0}]
    set spine_right [expr {$right + $dac_spine_space + $dac_spine_width / 2.0}]
    set inner 0.3
    set first_line [expr {[lindex $lines 0] - $dac_line_width / 2.0}]
    set last_line [expr {[lindex $lines end] + $dac_line_width / 2.0}]
    set bar_up0 $upper_bar
    set bar_up1 [expr {$upper_bar + $dac_bar_width}]
    set bar_low0 [expr {$lower_bar - $dac_bar_width}]
    set bar_low1 $lower_bar
    rect m4 [expr {$spine_left - $dac_spine_width / 2.0}] $bar_up0 [expr {$centre_x - $inner}] $bar_up1
    rect m4 [expr {$centre_x + $inner}] $bar_up0 [expr {$spine_right + $dac_spine_width / 2.0}] $bar_up1
    rect m4 $first_line $bar_low0 [expr {$centre_x - $inner}] $bar_low1
    rect m4 [expr {$centre_x + $inner}] $bar_low0 $last_line $bar_low1

    # channels below the lower band: n from the left spine, p from the right spine
    set channel_n [expr {$band_bottom - 1.6}]
    set channel_p [expr {$channel_n - 1.6}]
    set bottom [expr {$channel_p - 1.6}]
    set x_p [expr {$centre_x - $top_offset}]
    set x_n [expr {$centre_x + $top_offset}]
    vbar m4 $spine_left $dac_spine_width [expr {$channel_n - $dac_channel_width / 2.0}] $bar_up1
    vbar m4 $spine_right $dac_spine_width [expr {$channel_p - $dac_channel_width / 2.0}] $bar_up1
    hbar m4 $channel_n $dac_channel_width [expr {$spine_left - $dac_spine_width / 2.0}] [expr {$x_n + 0.2}]
    hbar m4 $channel_p $dac_channel_width [expr {$x_p - 0.2}] [expr {$spine_right + $dac_spine_width / 2.0}]

    # each drop passes under the other side's channel on met3
    foreach {x under} [list $x_p $channel_n $x_n $channel_p] {
        set high [expr {$under + 0.8}]
        set low [expr {$under - 0.8}]
        vbar m3 $x 0.4 [expr {$low - 0.2}] [expr {$high + 0.2}]
        via via3 $x $high
        via via3 $x $low
    }
    vbar m4 $x_p 0.4 [expr {$channel_n + 0.8}] $bar_low1
    vbar m4 $x_p 0.4 $bottom [expr {$channel_n - 0.8}]
    vbar m4 $x_n 0.4 [expr {$channel_p + 0.8}] $bar_low1
    vbar m4 $x_n 0.4 $bottom [expr {$channel_p - 0.8}]

    # vss tabs under both spines to the cell's sides
    set outer_left [expr {$spine_left - $dac_spine_width / 2.0 - $dac_edge}]
    set outer_right [expr {$spine_right + $dac_spine_width / 2.0 + $dac_edge}]
    set tab0 [expr {$band_bottom + 0.3}]
    set tab1 [expr {$plate_bottom - 0.3}]
    rect m3 $outer_left $tab0 $left $tab1
    rect m3 $right $tab0 $outer_right $tab1

    # bit buses above the upper band, vdd lowest, then each bit of both sides
    set order {vdd}
    for {set position 0} {$position < $bits} {incr position} {
        lappend order bit${position}_p bit${position}_n
    }
    set bus_y [dict create]
    set y [expr {$band_top + 0.45 + $dac_bus_width / 2.0}]
    foreach name $order {
        dict set bus_y $name $y
        set y [expr {$y + $dac_bus_pitch}]
    }
    foreach name $order {
        hbar m3 [dict get $bus_y $name] $dac_bus_width $outer_left $outer_right
    }
    foreach track $tracks {
        lassign $track x y0 name
        set y1 [dict get $bus_y $name]
        vbar m2 $x $dac_track_width $y0 $y1
        via via2 $x $y1
    }

    # ports
    set index 1
    foreach {name x} [list top_p $x_p top_n $x_n] {
        port_label $name m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.3}] $index
        incr index
    }
    foreach side {p n} {
        for {set position [expr {$bits - 1}]} {$position >= 0} {incr position -1} {
            set name bit${position}_$side
            set y [dict get $bus_y $name]
            if {$side eq "p"} {
                set x0 $outer_left
            } else {
                set x0 [expr {$outer_right - 0.4}]
            }
            port_label $name m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}] $index
            incr index
        }
    }
    set y [dict get $bus_y vdd]
    port_label vdd m3 $outer_left [expr {$y - 0.2}] [expr {$outer_left + 0.4}] [expr {$y + 0.2}] $index
    port_label vss m3 $outer_left $tab0 [expr {$outer_left + 0.4}] $tab1 [expr {$index + 1}]

    save nssar_dac
    set drawn [dict create left $outer_left right $outer_right bottom $bottom centre_x $centre_x \
        tab [list $tab0 $tab1] vdd_y [dict get $bus_y vdd]]
    foreach name $order {
        dict set drawn bus_$name [dict get $bus_y $name]
    }
    return $drawn
}
