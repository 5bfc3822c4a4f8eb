# rules and margins
set tap_width 0.17
set diffusion_to_tap 0.27
set contact_to_tap 0.235
set well_past_tap 0.18
set tap_to_well 0.2
set device_space 0.34
set contact_lift 0.235
set contact_size 0.17
set poly_past_contact 0.08
set poly_to_diffusion 0.1
set stub_width 0.23

# channels
set track_pitch 0.52
set track_width 0.26
set track_gap 0.5
set row_to_track 0.45
set edge_to_track 0.4
set riser_width 0.3
set riser_space 0.64

# capacitor
set stack_to_capacitor 1.4
set tab_to_plate 0.4
set boost_width 0.4

# what the script can draw
set most_fingers 8
set widest_finger 20.0
set longest 2.0
set cap_range {2.0 30.0}

# The row from west to east, each device with its region, the nets of its
# strips from the left, alternating, and the net of its gate.
set row {
    inverter_p vdd_well {sample_b vdd} sample
    up vdd_well {vdd pass_gate} sample
    inverter_n substrate {sample_b vss} sample
    ground substrate {vss bottom} sample_b
    down substrate {pass_gate bottom} sample
    assist substrate {bottom in} sample
    input substrate {in bottom} gate
    main substrate {in top} gate
    track substrate {bottom pass_gate} gate
    off substrate {bottom gate} pass_gate
    charge boost_well {vdd boost} gate
    pass boost_well {boost gate} pass_gate
}

# each region's transistor kind, tap and net
set regions {
    vdd_well {kind p tap nsubdiff contact nsubdiffcont net vdd}
    substrate {kind n tap psubdiff contact psubdiffcont net vss}
    boost_well {kind p tap nsubdiff contact nsubdiffcont net boost}
}

# ports, in the order of the schematic
set ports {in top sample vdd vss}
set west_ports {bottom {vdd vss} top {sample}}

proc sampler {name key} {
    set variable ::sampler_${name}_$key
    if {![info exists $variable]} {
        fail "sizing.tcl holds no sampler_${name}_$key"
    }
    return [set $variable]
}

proc number {name key} {
    set value [sampler $name $key]
    if {![string is double -strict $value]} {
        fail "sampler $name $key is $value, not a number"
    }
    return $value
}

# a kit transistor of the record's size in its own cell, without gate
# contacts or guard ring
proc device {name kind} {
    global most_fingers widest_finger longest
    set type [sampler $name device]
    if {![regexp "^sky130_fd_pr__${kind}fet_" $type]} {
        fail "sampler $name is $type, the script draws it as [dict get {n {an NMOS} p {a PMOS}} $kind] of the kit"
    }
    if {[info commands ::sky130::${type}_draw] eq ""} {
        fail "the kit has no generator for $type"
    }
    set fingers [sampler $name fingers]
    if {![string is integer -strict $fingers] || $fingers < 1 || $fingers > $most_fingers} {
        fail "sampler $name has $fingers fingers, the script draws 1 to $most_fingers"
    }
    set w [number $name w]
    set l [number $name l]
    set finger_w [expr {double($w) / $fingers}]
    set defaults [sky130::${type}_defaults]
    set wmin [dict get $defaults wmin]
    set lmin [dict get $defaults lmin]
    if {$finger_w < $wmin - 1e-9 || $finger_w > $widest_finger + 1e-9} {
        fail "sampler $name has fingers of [format %.3f $finger_w] um, the script draws $wmin to $widest_finger um"
    }
    if {$l < $lmin - 1e-9 || $l > $longest + 1e-9} {
        fail "sampler $name has a length of $l um, the script draws $lmin to $longest um"
    }

    # The generator puts the gate contacts of short fingers alternately at
    # either end. Its contacts are left out, and each device gets one bar
    # across all its fingers at the top instead.
    set cell nssar_boot_$name
    generate $cell $type [list w $finger_w l $l nf $fingers guard 0 topc 0 botc 0 min_allc 0 \
        viagate 0 viasrc 100 viadrn 100]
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
    if {[llength $strips] != $fingers + 1} {
        fail "the generator drew [llength $strips] strips for the $fingers fingers of sampler $name"
    }

    # the bottom of each strip's met1
    set metals [mag_rects $file metal1]
    set strips [lmap strip $strips {
        lassign $strip x y0 y1
        set over [lmap box $metals {
            lassign $box a b c d
            if {$a > $x || $c < $x || $d < $y0 || $b > $y1} continue
            set box
        }]
        list $x [lindex [bounds $over] 1]
    }]

    set gates [mag_rects $file ${kind}mos]
    lassign [bounds $gates] gate_x0 a gate_x1
    set diffusion [bounds [concat [mag_rects $file ${kind}diff] [mag_rects $file ${kind}diffc] $gates]]
    return [dict create cell $cell strips $strips gate [list $gate_x0 $gate_x1] diffusion $diffusion]
}

# closed tap ring with contacts on its four sides, short of the corners
proc tap_ring {tap contact x0 y0 x1 y1} {
    set width $::tap_width
    set end [expr {$width + 0.3}]
    foreach {a b c d direction} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] x \
        $x0 [expr {$y1 - $width}] $x1 $y1 x \
        $x0 $y0 [expr {$x0 + $width}] $y1 y \
        [expr {$x1 - $width}] $y0 $x1 $y1 y] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        if {$direction eq "x" && $c - $a > 2 * $end + $::contact_size} {
            rect $contact [expr {$a + $end}] $b [expr {$c - $end}] $d
        } elseif {$direction eq "y" && $d - $b > 2 * $end + $::contact_size} {
            rect $contact $a [expr {$b + $end}] $c [expr {$d - $end}]
        }
    }
}

# one bar of poly, contact, li and met1 across a device's fingers, above its
# diffusion
proc gate_bar {x0 x1 diffusion_top y} {
    global contact_size poly_past_contact poly_to_diffusion
    set centre [expr {($x0 + $x1) / 2.0}]
    set half [expr {max(($x1 - $x0) / 2.0, $contact_size / 2.0)}]
    set a [expr {$centre - $half}]
    set b [expr {$centre + $half}]
    set top [expr {$y + $contact_size}]
    rect poly [expr {$a - $poly_past_contact}] [expr {$diffusion_top + $poly_to_diffusion}] \
        [expr {$b + $poly_past_contact}] [expr {$top + $poly_past_contact}]
    rect polycont $a $y $b $top
    rect li [expr {$a - 0.08}] $y [expr {$b + 0.08}] $top
    rect viali $a $y $b $top
    rect m1 [expr {$a - 0.06}] [expr {$y - 0.03}] [expr {$b + 0.06}] [expr {$top + 0.03}]
}

# Left-edge packing of each net's span onto track rows, the earliest span
# on the row next to the devices. Spans are {net x0 x1}.
proc pack {spans} {
    set ends {}
    set rows [dict create]
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net x0 x1
        set chosen -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + $::track_gap <= $x0} {
                set chosen $i
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $x1
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $x1
        }
        dict set rows $net $chosen
    }
    return [list [llength $ends] $rows]
}

# the span of each net over its points, with room for the vias at the ends
proc spans {points} {
    set spans {}
    dict for {net xs} $points {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.14}]
        lappend spans [list $net [expr {max($x0, 0.0)}] $x1]
    }
    return $spans
}

proc nearest {xs target} {
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $target) < abs($best - $target)} {
            set best $x
        }
    }
    return $best
}

proc build {} {
    global row regions tap_width diffusion_to_tap contact_to_tap well_past_tap tap_to_well device_space \
        contact_lift contact_size stub_width track_pitch track_width row_to_track edge_to_track \
        riser_width riser_space stack_to_capacitor tab_to_plate boost_width cap_range

    # devices and the capacitor, each in a cell of its own
    set devices [dict create]
    foreach {name region nets gate} $row {
        dict set devices $name [device $name [dict get $regions $region kind]]
    }
    foreach key {w l} {
        set side [number capacitor $key]
        lassign $cap_range least most
        if {$side < $least || $side > $most} {
            fail "the sampler capacitor's $key is $side um, the script draws $least to $most um"
        }
    }
    set unit [capacitor_unit nssar_boot_capacitor [sampler capacitor w] [sampler capacitor l]]
    set plate [layer_bounds m3]
    set top_plate [layer_bounds mimcap]

    # columns from the west edge, one region after another
    set x 0.0
    set origins [dict create]
    set rings [dict create]
    foreach region [dict keys $regions] {
        set well [expr {[dict get $regions $region kind] eq "p"}]
        set outer [expr {$well ? $x + $well_past_tap : $x}]
        set x [expr {$outer + $tap_width + $diffusion_to_tap}]
        foreach {name place nets gate} $row {
            if {$place ne $region} continue
            lassign [dict get $devices $name diffusion] d0 d1 d2 d3
            dict set origins $name [expr {$x - $d0}]
            set x [expr {$x - $d0 + $d2 + $device_space}]
        }
        set x [expr {$x - $device_space + $diffusion_to_tap + $tap_width}]
        dict set rings $region [list $outer $x]
        set x [expr {$well ? $x + $well_past_tap + $tap_to_well : $x + $tap_to_well}]
    }

    # pins below the row on the strips and above it on the gates
    set below [dict create]
    set above [dict create]
    foreach {name region nets gate} $row {
        set device [dict get $devices $name]
        set ox [dict get $origins $name]
        set i 0
        foreach strip [dict get $device strips] {
            dict lappend below [lindex $nets [expr {$i % 2}]] [expr {$ox + [lindex $strip 0]}]
            incr i
        }
        lassign [dict get $device gate] g0 g1
        dict lappend above $gate [expr {$ox + ($g0 + $g1) / 2.0}]
    }

    # A net on both sides rises in met3 over the row at its gate pin nearest
    # to its strips.
    set risers [dict create]
    dict for {net xs} $above {
        if {![dict exists $below $net]} continue
        set strips [dict get $below $net]
        set low [tcl::mathfunc::min {*}$strips]
        set high [tcl::mathfunc::max {*}$strips]
        set best ""
        foreach x $xs {
            set distance [expr {max($low - $x, $x - $high, 0.0)}]
            if {$best eq "" || $distance < $best_distance} {
                set best $x
                set best_distance $distance
            }
        }
        dict set risers $net $best
    }

    # in and top drop in met3 to the bottom edge, top from the middle of the
    # main switch and in from its pin nearest to top at met3 spacing
    lassign [dict get $devices main diffusion] d0 d1 d2 d3
    set middle [expr {[dict get $origins main] + ($d0 + $d2) / 2.0}]
    set tabs [dict create top [nearest [dict get $below top] $middle]]
    set far [lmap x [dict get $below in] {
        if {abs($x - [dict get $tabs top]) < $riser_space} continue
        set x
    }]
    if {[llength $far] == 0} {
        fail "no pin of in lies far enough from top for the two drops"
    }
    dict set tabs in [nearest $far [dict get $tabs top]]

    # The boost stack to met4 stands on the easternmost boost pin.
    set stack_x [tcl::mathfunc::max {*}[dict get $below boost]]
    set verticals [lsort -real [concat [dict values $risers] [dict values $tabs] $stack_x]]
    foreach a [lrange $verticals 0 end-1] b [lrange $verticals 1 end] {
        if {$b - $a < $riser_space} {
            fail "met3 drops at [format %.3f $a] and [format %.3f $b] um stand closer than $riser_space um"
        }
    }

    # The top plate keeps capm.11's distance from all met3 of the row, which
    # it counts as unrelated, and the bottom plate's tab lies between them.
    set rim [expr {[lindex $top_plate 0] - [lindex $plate 0]}]
    set plate_x [expr {[lindex $verticals end] + 0.25 + $stack_to_capacitor - $rim}]
    set tab_x [expr {$plate_x - $tab_to_plate}]

    # track rows of each channel
    set low_points $below
    set high_points $above
    dict for {net x} $risers {
        dict lappend low_points $net $x
        dict lappend high_points $net $x
    }
    dict for {net x} $tabs {
        dict lappend low_points $net $x
    }
    foreach net [dict get $::west_ports bottom] {
        dict lappend low_points $net 0.0
    }
    foreach net [dict get $::west_ports top] {
        dict lappend high_points $net 0.0
    }
    dict lappend low_points bottom $tab_x
    lassign [pack [spans $low_points]] low_count low_rows
    lassign [pack [spans $high_points]] high_count high_rows

    # heights, from the bottom edge up
    set low_track [dict create]
    dict for {net i} $low_rows {
        dict set low_track $net [expr {$edge_to_track + ($low_count - 1 - $i) * $track_pitch}]
    }
    set ring_bottom [expr {$edge_to_track + ($low_count - 1) * $track_pitch + $row_to_track}]
    set base [expr {$ring_bottom + $tap_width + $diffusion_to_tap}]
    set contact_top 0
    foreach name [dict keys $devices] {
        lassign [dict get $devices $name diffusion] d0 d1 d2 d3
        set contact_top [expr {max($contact_top, $base + $d3 - $d1 + $contact_lift + $contact_size)}]
    }
    set ring_top [expr {$contact_top + $contact_to_tap + $tap_width}]
    set high_track [dict create]
    dict for {net i} $high_rows {
        dict set high_track $net [expr {$ring_top + $row_to_track + $i * $track_pitch}]
    }

    load nssar_boot -silent
    set ::mirror_axis ""

    # devices, their gate bars and their pins
    foreach {name region nets gate} $row {
        set device [dict get $devices $name]
        lassign [dict get $device diffusion] d0 d1 d2 d3
        set ox [dict get $origins $name]
        set oy [expr {$base - $d1}]
        place [dict get $device cell] $ox $oy
        set net_of_ring [dict get $regions $region net]
        set i 0
        foreach strip [dict get $device strips] {
            lassign $strip sx bottom
            set x [expr {$ox + $sx}]
            set net [lindex $nets [expr {$i % 2}]]
            set y [dict get $low_track $net]
            vbar m1 $x $stub_width $y [expr {$oy + $bottom}]
            via via1 $x $y
            if {$net eq $net_of_ring} {
                via mcon $x [expr {$ring_bottom + $tap_width / 2.0}]
            }
            incr i
        }
        lassign [dict get $device gate] g0 g1
        set top [expr {$base + $d3 - $d1}]
        set y [expr {$top + $contact_lift}]
        gate_bar [expr {$ox + $g0}] [expr {$ox + $g1}] $top $y
        set x [expr {$ox + ($g0 + $g1) / 2.0}]
        set track [dict get $high_track $gate]
        vbar m1 $x $stub_width [expr {$y + $contact_size / 2.0}] $track
        via via1 $x $track
    }

    # rings and wells
    dict for {region span} $rings {
        lassign $span x0 x1
        tap_ring [dict get $regions $region tap] [dict get $regions $region contact] $x0 $ring_bottom $x1 $ring_top
        if {[dict get $regions $region kind] eq "p"} {
            rect nwell [expr {$x0 - $well_past_tap}] [expr {$ring_bottom - $well_past_tap}] \
                [expr {$x1 + $well_past_tap}] [expr {$ring_top + $well_past_tap}]
        }
    }

    # tracks
    foreach points [list $low_points $high_points] tracks [list $low_track $high_track] {
        foreach span [spans $points] {
            lassign $span net x0 x1
            hbar m2 [dict get $tracks $net] $track_width $x0 $x1
        }
    }

    # risers over the row
    dict for {net x} $risers {
        set y0 [dict get $low_track $net]
        set y1 [dict get $high_track $net]
        via via2 $x $y0
        via via2 $x $y1
        vbar m3 $x $riser_width $y0 $y1
    }

    # capacitor, its bottom plate tab and the boost route to its top plate
    lassign $plate p0 p1 p2 p3
    set ux [expr {$plate_x - $p0}]
    set uy [expr {-$p1}]
    place [dict get $unit cell] $ux $uy
    set y [dict get $low_track bottom]
    set joint [expr {min($y, $p3 - $p1 - 0.4)}]
    via via2 $tab_x $y
    if {$joint < $y} {
        vbar m3 $tab_x 0.34 $joint $y
    }
    hbar m3 $joint 0.4 [expr {$tab_x - 0.17}] [expr {$plate_x + 0.5}]
    set y [dict get $low_track boost]
    stack {via2 via3} $stack_x $y
    lassign [dict get $unit contact] kx ky
    set kx [expr {$ux + $kx}]
    set ky [expr {$uy + $ky}]
    set pad [dict get $unit pad]
    vbar m4 $stack_x $boost_width [expr {min($y, $ky - $pad)}] [expr {max($y, $ky + $pad)}]
    rect m4 [expr {$stack_x - $boost_width / 2.0}] [expr {$ky - $pad}] $kx [expr {$ky + $pad}]

    # edges
    set width [expr {$plate_x + $p2 - $p0}]
    set height [expr {[tcl::mathfunc::max {*}[dict values $high_track]] + $edge_to_track}]
    set height [expr {max($height, $p3 - $p1)}]

    # ports
    set index 1
    foreach name $::ports {
        if {[dict exists $tabs $name]} {
            set x [dict get $tabs $name]
            set y [dict get $low_track $name]
            via via2 $x $y
            vbar m3 $x $riser_width 0 $y
            port_label $name m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 $index
        } elseif {$name in [dict get $::west_ports bottom]} {
            set y [dict get $low_track $name]
            port_label $name m2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}] $index
        } else {
            set y [dict get $high_track $name]
            port_label $name m2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}] $index
        }
        incr index
    }

    gds write nssar_boot.gds
    foreach cell [cellname list children nssar_boot] {
        load $cell
        save $cell
    }
    load nssar_boot
    save nssar_boot
    puts "nssar_boot: [format %.2f $width] um by [format %.2f $height] um"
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
    file delete {*}[glob -nocomplain nssar_boot*.mag]
    build
} message]} {
    puts stderr "nssar_boot: $message"
    exit 1
}
quit -noprompt
