# The generator contacts the top plate over its whole width and brings the
# bottom plate up to met4 at its east side. Magic counts met4 over met3 as
# wiring even where the top plate lies between them, so a full contact puts
# about 1.6 fF per unit on the top plate net. The unit keeps the generator's
# plates and a narrow west contact (ccov +1), cut down to one via square.
proc capacitor_unit {cell w l} {
    generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1 ccov +1]
    set contact [layer_bounds mimcc]
    lassign [bounds [list [layer_bounds mimcap] $contact]] px0 py0 px1 py1
    lassign $contact cx0 cy0 cx1 cy1
    lassign [layer_bounds m3] mx0 my0 mx1 my1
    set rim [expr {$py0 - $my0}]
    set surround 0.005

    # drop the bottom plate contact and its met3 tab
    set east [expr {$px1 + $rim}]
    foreach layer {via3 m4 m3} {
        clear $layer $east [expr {$my0 - 1}] [expr {$mx1 + 1}] [expr {$my1 + 1}]
    }

    # shorten the top plate contact to a square at mid height
    set side [expr {$cx1 - $cx0}]
    set yc [expr {($py0 + $py1) / 2.0}]
    set low [expr {$yc - $side / 2.0}]
    set high [expr {$yc + $side / 2.0}]
    foreach {y0 y1 shift} [list $cy0 $low -$surround $high $cy1 $surround] {
        clear m4 [expr {$cx0 - $surround}] [expr {$y0 + $shift}] [expr {$cx1 + $surround}] \
            [expr {$y1 + $shift}]
        clear mimcc $cx0 $y0 $cx1 $y1
        rect mimcap $cx0 $y0 $cx1 $y1
    }
    rect m4 [expr {$cx0 - $surround}] [expr {$low - $surround}] [expr {$cx1 + $surround}] \
        [expr {$high + $surround}]

    return [dict create cell $cell w $w l $l rim $rim \
        centre [list [expr {($px0 + $px1) / 2.0}] $yc] \
        contact [list [expr {($cx0 + $cx1) / 2.0}] $yc] \
        pad [expr {$side / 2.0 + $surround}]]
}

# An array of units in column pairs. Each pair has a met4 line in the gap
# between its columns, and every unit reaches that line from its contact.
# The lines join in a bar at one end (top or bottom), and the bottom plates
# join in met3 across the rows, between pairs and in a bar at the other end.
proc capacitor_array {cell unit count columns gap bar_end} {
    if {$columns % 2 != 0 || $count % $columns != 0} {
        fail "$count units do not fill $columns columns in pairs"
    }
    set rows [expr {$count / $columns}]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set rim [dict get $unit rim]
    lassign [dict get $unit centre] ux uy
    lassign [dict get $unit contact] kx ky
    set pad [dict get $unit pad]
    set plate_w [expr {$w + 2 * $rim}]
    set spacing $::capm_spacing
    set pitch_y [expr {$l + $spacing}]
    set narrow [expr {$spacing - 2 * $rim}]
    set pair_pitch [expr {2 * $plate_w + $gap + $narrow}]
    set width [expr {($columns / 2) * $pair_pitch - $narrow}]
    set height [expr {$rows * $pitch_y - $narrow}]
    set line_w $::line_width
    set bar_space 1.0
    set joint 0.6

    load $cell -silent
    set lines {}
    for {set i 0} {$i < $columns} {incr i} {
        set pair [expr {$i / 2}]
        set x0 [expr {$pair * $pair_pitch + ($i % 2) * ($plate_w + $gap)}]
        set line [expr {$pair * $pair_pitch + $plate_w + $gap / 2.0}]
        if {$i % 2 == 0} {
            lappend lines $line
        }
        rect m3 $x0 0 [expr {$x0 + $plate_w}] $height
        if {$i % 2 == 1 && $i < $columns - 1} {
            rect m3 [expr {$x0 + $plate_w}] 0 [expr {$x0 + $plate_w + $narrow}] $height
        }
        set cx [expr {$x0 + $rim + $w / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {$j * $pitch_y + $rim + $l / 2.0}]
            set y [expr {$cy - $uy + $ky}]
            # west columns face their line with a flipped unit
            if {$i % 2 == 0} {
                set ox [internal [expr {$cx + $ux}]]
                set contact [expr {$cx + $ux - $kx}]
                set flip h
                set reach [expr {$contact - $pad}]
            } else {
                set ox [internal [expr {$cx - $ux}]]
                set contact [expr {$cx - $ux + $kx}]
                set flip 0
                set reach [expr {$contact + $pad}]
            }
            set oy [internal [expr {$cy - $uy}]]
            box values $ox $oy $ox $oy
            getcell [dict get $unit cell] $flip child 0 0 parent $ox $oy
            rect m4 $line [expr {$y - $pad}] $reach [expr {$y + $pad}]
        }
    }

    set first [expr {$rim + $l / 2.0 - $pad}]
    set last [expr {($rows - 1) * $pitch_y + $rim + $l / 2.0 + $pad}]
    if {$bar_end eq "top"} {
        set bar0 [expr {$height + $bar_space}]
        set span [list $first [expr {$bar0 + $line_w}]]
        rect m3 0 [expr {-$joint}] $width 0
    } else {
        set bar0 [expr {-$bar_space - $line_w}]
        set span [list $bar0 $last]
        rect m3 0 $height $width [expr {$height + $joint}]
    }
    foreach line $lines {
        vbar m4 $line $line_w {*}$span
    }
    set bar1 [expr {$bar0 + $line_w}]
    rect m4 [expr {[lindex $lines 0] - $line_w / 2.0}] $bar0 \
        [expr {[lindex $lines end] + $line_w / 2.0}] $bar1

    return [dict create cell $cell width $width height $height lines $lines \
        bar [list $bar0 $bar1] span $span joint $joint]
}
