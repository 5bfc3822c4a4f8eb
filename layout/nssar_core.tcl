# channel between nssar_ns and nssar_dac
set channel_first 2.2
set channel_pitch 0.7
set channel_width 0.3
set channel_above 0.9
set side_route 0.6
set vdd_outside 1.0
set port_reach 1.5

proc build {} {
    global channel_first channel_pitch channel_width channel_above side_route vdd_outside port_reach

    # nssar_ns as drawn, with its ports
    set ns [mag_labels nssar_ns.mag]
    lassign [dict get $ns top_p] - x_top_p ns_top
    lassign [dict get $ns top_n] - x_top_n
    set ns_top [expr {$ns_top + 0.15}]
    set offset [expr {($x_top_n - $x_top_p) / 2.0}]
    set ns_centre [expr {($x_top_p + $x_top_n) / 2.0}]

    set dac [draw_dac $offset]
    gds write nssar_dac.gds

    # levels of the clock and vdd lines, the lowest clock first
    set lines {s1 s2 s3 s3_b s4 vdd}
    set level [dict create]
    set y [expr {$ns_top + $channel_first}]
    foreach name $lines {
        dict set level $name $y
        set y [expr {$y + $channel_pitch}]
    }
    set highest [expr {$y - $channel_pitch}]
    set dac_y [expr {$highest + $channel_above + 1.0}]
    set dac_x [expr {$ns_centre - [dict get $dac centre_x]}]
    set dac_y [expr {$dac_y - [dict get $dac bottom]}]

    load nssar_core -silent
    box values 0 0 0 0
    getcell nssar_ns child 0 0 parent 0 0
    set px [internal $dac_x]
    set py [internal $dac_y]
    box values $px $py $px $py
    getcell nssar_dac child 0 0 parent $px $py

    set dac_left [expr {$dac_x + [dict get $dac left]}]
    set dac_right [expr {$dac_x + [dict get $dac right]}]
    set dac_bottom [expr {$dac_y + [dict get $dac bottom]}]
    lassign [dict get $dac tab] tab0 tab1
    set tab0 [expr {$dac_y + $tab0}]
    set tab1 [expr {$dac_y + $tab1}]

    # top plates straight down into S3
    foreach x [list $x_top_p $x_top_n] {
        vbar m4 $x 0.4 [expr {$ns_top - 0.3}] [expr {$dac_bottom + 0.3}]
    }

    # vss down both sides from the DAC's tabs to the shield ring of nssar_ns
    lassign [dict get $ns vss] - ring_x ring_y
    lassign [dict get $ns g_n] - x_g_n
    set ns_right [expr {2 * $ns_centre}]
    set vss_left [expr {$dac_left + 0.4}]
    set vss_right [expr {$dac_right - 0.4}]
    foreach x [list $vss_left $vss_right] edge [list 0.5 [expr {$ns_right - 0.5}]] {
        vbar m4 $x $side_route [expr {$ring_y - 0.5}] [expr {$tab1 - 0.1}]
        rect m4 [expr {min($x, $edge)}] [expr {$ring_y - 0.5}] [expr {max($x, $edge)}] [expr {$ring_y + 0.5}]
        for {set via_y [expr {$tab0 + 0.3}]} {$via_y < $tab1 - 0.3} {set via_y [expr {$via_y + 0.6}]} {
            via via3 $x $via_y
        }
    }

    # vss shields between the clock lines and the top plate drops
    set shield0 [expr {[dict get $level s1] - 0.45}]
    set shield1 [expr {$highest + 0.45}]
    rect m3 [expr {$vss_left - $side_route / 2.0}] $shield0 [expr {$x_top_p + 0.6}] $shield1
    rect m3 [expr {$x_top_n - 0.6}] $shield0 [expr {$vss_right + $side_route / 2.0}] $shield1
    foreach x [list $vss_left $vss_right] {
        for {set via_y [expr {$shield0 + 0.3}]} {$via_y < $shield1 - 0.3} {set via_y [expr {$via_y + 0.6}]} {
            via via3 $x $via_y
        }
    }

    # clocks rise on met3 from nssar_ns and leave to the left on met2
    set core_left [expr {$dac_left - $vdd_outside - $port_reach}]
    set index 15
    foreach name {s1 s2 s3 s3_b s4} {
        lassign [dict get $ns $name] - x
        set y [dict get $level $name]
        vbar m3 $x 0.3 [expr {$ns_top - 0.3}] [expr {$y + 0.2}]
        via via2 $x $y x
        hbar m2 $y $channel_width $core_left [expr {$x + 0.14}]
        port_label $name m2 $core_left [expr {$y - 0.15}] [expr {$core_left + 0.3}] [expr {$y + 0.15}] [expr {$index + 2}]
        incr index
    }

    # vdd taps the line of nssar_ns right of the clocks and climbs the left side to the DAC's bus
    lassign [dict get $ns vdd] - - vdd_y
    lassign [dict get $ns s4] - s4_x
    set tap [expr {$s4_x + 1.0}]
    set y [dict get $level vdd]
    vbar m2 $tap 0.3 [expr {$vdd_y - 0.2}] [expr {$y + 0.15}]
    set x_vdd [expr {$dac_left - $vdd_outside}]
    hbar m2 $y $channel_width [expr {$x_vdd - 0.15}] [expr {$tap + 0.15}]
    set bus [expr {$dac_y + [dict get $dac vdd_y]}]
    vbar m2 $x_vdd 0.3 [expr {$y - 0.15}] $bus
    via via2 $x_vdd $bus x
    hbar m3 $bus 0.4 [expr {$x_vdd - 0.2}] [expr {$dac_left + 0.4}]

    # ports of the top cell
    port_label top_p m4 [expr {$x_top_p - 0.2}] [expr {$ns_top + 0.2}] [expr {$x_top_p + 0.2}] [expr {$ns_top + 0.6}] 1
    port_label top_n m4 [expr {$x_top_n - 0.2}] [expr {$ns_top + 0.2}] [expr {$x_top_n + 0.2}] [expr {$ns_top + 0.6}] 2
    set index 3
    foreach side {p n} {
        for {set position [expr {$::bits - 1}]} {$position >= 0} {incr position -1} {
            set name bit${position}_$side
            set y [expr {$dac_y + [dict get $dac bus_$name]}]
            if {$side eq "p"} {
                set x0 $dac_left
            } else {
                set x0 [expr {$dac_right - 0.4}]
            }
            port_label $name m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}] $index
            incr index
        }
    }
    lassign [dict get $ns g_p] - x_g_p
    port_label g_p m4 [expr {$x_g_p - 0.15}] 0 [expr {$x_g_p + 0.15}] 0.3 15
    port_label g_n m4 [expr {$x_g_n - 0.15}] 0 [expr {$x_g_n + 0.15}] 0.3 16
    set mid [expr {($shield1 + $tab0) / 2.0}]
    port_label vdd m2 [expr {$x_vdd - 0.15}] [expr {$mid - 0.2}] [expr {$x_vdd + 0.15}] [expr {$mid + 0.2}] 22
    port_label vss m4 [expr {$vss_left - 0.3}] [expr {$mid - 0.3}] [expr {$vss_left + 0.3}] [expr {$mid + 0.3}] 23

    save nssar_core
    gds write nssar_core.gds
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
    source layout/nssar_dac.tcl
    cd build/layout

    # load reads a cell from disk when its file exists, so old cells go first
    file delete {*}[glob -nocomplain nssar_dac*.mag nssar_core*.mag]
    load nssar_ns
    build
} message]} {
    puts stderr "nssar_core: $message"
    exit 1
}
quit -noprompt
