# grid and mirror
set grid [cif scale out]
set mirror_axis ""

proc internal {um} {
    return [expr {int(round($um / $::grid))}]
}

proc fail {message} {
    error $message
}

# every x drawn is mirrored about mirror_axis when it is set, so that the
# code for one side draws the other
proc mirror_x {x} {
    if {$::mirror_axis eq ""} {
        return $x
    }
    return [expr {2.0 * $::mirror_axis - $x}]
}

proc set_box {x0 y0 x1 y1} {
    set a [mirror_x $x0]
    set b [mirror_x $x1]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    if {$y0 > $y1} {
        lassign [list $y1 $y0] y0 y1
    }
    box values [internal $a] [internal $y0] [internal $b] [internal $y1]
}

proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    erase $layer
}

# a rectangle of width w centred on x, or on y
proc vbar {layer x w y0 y1} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

proc hbar {layer y w x0 x1} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

# Each contact's metals reach past it along y, or along x when asked, to meet
# the one-direction enclosure rules. mcon paints no li of its own, because li
# painted over a tap's contact replaces that contact.
array set via_rule {
    mcon {size 0.17 lower {} lower_grow {0 0} upper m1 upper_grow {0.03 0.06}}
    via1 {size 0.26 lower m1 lower_grow {0 0.04} upper m2 upper_grow {0 0.04}}
    via2 {size 0.28 lower m2 lower_grow {0 0.05} upper m3 upper_grow {0.03 0.03}}
    via3 {size 0.32 lower m3 lower_grow {0 0.04} upper m4 upper_grow {0.01 0.01}}
}

proc via {kind x y {direction y}} {
    set rule $::via_rule($kind)
    set hw [expr {[dict get $rule size] / 2.0}]
    set hh $hw
    foreach side {lower upper} {
        if {[dict get $rule $side] eq ""} {
            continue
        }
        lassign [dict get $rule ${side}_grow] gx gy
        if {$direction eq "x"} {
            lassign [list $gy $gx] gx gy
        }
        rect [dict get $rule $side] [expr {$x - $hw - $gx}] [expr {$y - $hh - $gy}] \
            [expr {$x + $hw + $gx}] [expr {$y + $hh + $gy}]
    }
    rect $kind [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# a stack of contacts from the lower metal of the first kind to the upper of
# the last, with met3 landings large enough for the minimum area rule
proc stack {kinds x y {direction y}} {
    foreach kind $kinds {
        via $kind $x $y $direction
        if {$kind eq "via2" && "via3" in $kinds} {
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc port_label {name layer x0 y0 x1 y1 index} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# device geometry
# rectangles of one layer in a saved .mag file, in um
# Magic writes a cell in lambda when all its shapes lie on the lambda grid,
# and adds a magscale line only for a finer grid, so the unit is read from
# the file.
proc mag_rects {file layer} {
    lassign [tech lambda] lambda_num lambda_den
    set unit [expr {$::grid * $lambda_den / double($lambda_num)}]
    set found {}
    set current ""
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {$unit * $num / double($den)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $channel
    return $found
}

proc bounds {rects} {
    if {[llength $rects] == 0} {
        fail "no shapes to bound"
    }
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# draw a kit device into a cell of its own with the kit's generator
proc generate {cell device parameters} {
    load $cell -silent
    box values 0 0 0 0
    set all [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw $all
}

# bounds of one layer in the edit cell, in um
proc layer_bounds {layer} {
    set far [internal 1000]
    box values -$far -$far $far $far
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "0 0 1 1"} {
        fail "no $layer in [cellname list self]"
    }
    return [lmap value $found {expr {$value * $::grid}}]
}

# a transistor's contacts and guard ring, from the generator's own drawing
proc transistor {cell device parameters} {
    generate $cell $device $parameters
    save $cell
    set file $cell.mag
    set sd {}
    set gates {}
    foreach r [mag_rects $file viali] {
        lassign $r x0 y0 x1 y1
        set centre [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        if {$y1 - $y0 > 0.3} {
            lappend sd [list {*}$centre $y0 $y1]
        } else {
            lappend gates $centre
        }
    }
    set sd [lsort -real -index 0 $sd]
    set ring [bounds [mag_rects $file locali]]
    set well {}
    if {[llength [mag_rects $file nwell]]} {
        set well [bounds [mag_rects $file nwell]]
    }
    return [dict create cell $cell sd $sd gates $gates ring $ring well $well]
}

# place a cell with its origin at x y; on the mirrored side it is flipped
proc place {cell x y} {
    set px [internal [mirror_x $x]]
    set py [internal $y]
    box values $px $py $px $py
    if {$::mirror_axis eq ""} {
        getcell $cell child 0 0 parent $px $py
    } else {
        getcell $cell h child 0 0 parent $px $py
    }
}
