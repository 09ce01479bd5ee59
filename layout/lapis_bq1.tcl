namespace eval layout::biquad {
    namespace path ::layout
    variable folder [file dirname [file normalize [info script]]]

    # FLOORPLAN, UM
    # OTA b at the bottom and OTA a above it, flipped so that all four OTA
    # inputs face the centre line of the switch column and the array. The
    # shared OTA lines rise in a margin on the left.
    variable ota_gap 10.0
    variable channel 20.0
    variable margin 6.0

    variable cells {xa lapis_ota xb lapis_ota xswitches bq1_switches xarray bq1_caps}
    variable ports {
        vdd vss inp inn outp outn v1p v1n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b
        ib_a ib_b ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 cal calb osh_a osh_ab osh_b osh_bb
    }

    # PINS OF THE PARTS, Y IN THE PART'S OWN UM
    variable ota_left {
        ib 9.2 vcmo 10.4 c1 11.6 c1b 12.8 c2 14.0 c2b 15.2 t4 16.4 t3 17.6 t2 18.8 t1 20.0 t0 21.2
    }
    variable ota_right {inp 161.645 inn 162.245 outp 99.68 outn 101.48}
    variable switch_left {
        inp 151.55 gan 126.05 gbn 90.35 v1p 80.15 v1n 79.35 vcmo 77.65 vcmi 76.75
        outp 75.05 outn 74.25 gbp 64.05 gap 28.35 inn 2.85
    }
    variable switch_right {
        inp 151.55 k1lp 150.75 k5lp 140.55 rap 130.35 gan 126.05 k4lp 115.05 k6lp 104.85
        rbp 94.65 gbn 90.35 v1p 80.15 v1n 79.35 outp 75.05 outn 74.25 gbp 64.05 rbn 59.75
        k6ln 49.55 k4ln 39.35 gap 28.35 ran 24.05 k5ln 13.85 k1ln 3.65 inn 2.85
    }
    variable switch_top {osh_a 2.2 osh_ab 3.0 cal 3.8 calb 4.6 p1 5.4 p1b 6.2 p2 7.0 p2b 7.8}
    variable switch_bottom {osh_b 2.2 osh_bb 3.0}
    variable switch_vss 10.5
    variable switch_vdd 11.5
    variable array_left -20.455
    # Array pins on its left edge, from its centre line; virtual grounds on metal 4
    variable array_pins {
        vss 148.59 outp 114.93 inn 84.49 v1p 83.69 k1lp 82.89 k5lp 82.09 rap 74.81 rbp 70.21
        k6lp 62.93 k4lp 62.13 gan 54.12 gbn 22.88 gbp -22.88 gap -54.12 k4ln -62.13
        k6ln -62.93 rbn -70.21 ran -74.81 k5ln -82.09 k1ln -82.89 v1n -83.69 inp -84.49
        outn -114.93
    }

    # CHANNEL COLUMNS
    # Left channel, from the OTAs to the switch column: each net comes off
    # its OTA on metal 2, rises on metal 4 and enters the switch on metal 3.
    # The order keeps the virtual grounds clear of one another.
    variable left_columns {gap v1p v1n gan gbn outp outn gbp}
    # Right channel, from the switch column to the array: metal 3 across,
    # metal 2 up and down, and metal 4 for the virtual grounds, which the
    # array takes on metal 4. A column holds a net and its mirror image,
    # but for the inputs, which cross over.
    variable right_columns {
        {k1lp k1ln} {k5lp k5ln} {rap ran} {rbp rbn} {gan gap} {k4lp k4ln} {k6lp k6ln}
        {gbn gbp} {v1p v1n} {outp outn} inp inn
    }
    variable column_pitch 1.5
    variable virtual_grounds {gap gan gbp gbn rap ran rbp rbn}
    # These leave the switch column on metal 2, so that rbp and rbn, on
    # metal 4, cross them with a layer between.
    variable under {gan gap}
}

source [file join $layout::biquad::folder draw.tcl]
source [file join $layout::biquad::folder lapis_ota.tcl]
source [file join $layout::biquad::folder bq1_switches.tcl]
source [file join $layout::biquad::folder bq1_caps.tcl]

# VIAS

proc layout::biquad::via {type x y} {
    rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal 2 to metal 4, padded on metal 3 to its minimum area
proc layout::biquad::stack {x y} {
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Lines of the given width, along x or along y
proc layout::biquad::across {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc layout::biquad::along {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - $half}] [expr {$y0 - 0.2}] [expr {$x + $half}] [expr {$y1 + 0.2}]
}

proc layout::biquad::bounds {cell} {
    load $cell
    select top cell
    set area [box values]
    select clear
    box values 0 0 1um 1um
    set scale [expr {double([lindex [box values] 2])}]
    return [lmap value $area {expr {$value / $scale}}]
}

# PARTS

proc layout::biquad::place {cell instance orientation x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $instance
}

# SHARED OTA LINES
# Each shared line rises on metal 3 in the left margin; pins of OTA b and
# the unshared pins of OTA a run on metal 2 under them to the edge.
proc layout::biquad::ota_lines {a_top} {
    variable ota_left
    variable margin
    set shared {vcmo c1 c1b c2 c2b}
    set edge [expr {-$margin}]
    foreach {net y} $ota_left {
        set ya [expr {$a_top - $y}]
        set index [lsearch $shared $net]
        if {$index < 0} {
            across m2 $y $edge 0.5 0.34
            across m2 $ya $edge 0.5 0.34
            continue
        }
        set x [expr {-1.0 - $index}]
        across m2 $y $edge 0.5 0.34
        across m2 $ya [expr {$x - 0.2}] 0.5 0.34
        via via2 $x $y
        via via2 $x $ya
        along m3 $x $y $ya
    }
}

# LEFT CHANNEL

proc layout::biquad::left_channel {nets x0 x_switch} {
    variable left_columns
    variable column_pitch
    set x [expr {$x0 + 1.5}]
    foreach net $left_columns {
        lassign [dict get $nets $net] y_ota y_switch
        across m2 $y_ota $x0 [expr {$x + 0.2}] 0.34
        stack $x $y_ota
        along m4 $x $y_ota $y_switch
        via via3 $x $y_switch
        across m3 $y_switch [expr {$x - 0.2}] [expr {$x_switch + 0.7}]
        set x [expr {$x + $column_pitch}]
    }
}

# RIGHT CHANNEL

proc layout::biquad::right_channel {switch array x0 x1} {
    variable right_columns
    variable column_pitch
    variable virtual_grounds
    variable under
    set x [expr {$x0 + 1.5}]
    set columns [dict create]
    foreach column $right_columns {
        foreach net $column {
            dict set columns $net $x
            set y0 [dict get $switch $net]
            set y1 [dict get $array $net]
            if {$net in $under} {
                across m3 $y0 [expr {$x0 - 0.6}] [expr {$x0 + 0.7}]
                via via2 [expr {$x0 + 0.5}] $y0
                across m2 $y0 [expr {$x0 + 0.3}] [expr {$x + 0.2}]
                stack $x $y0
            } else {
                across m3 $y0 [expr {$x0 - 0.6}] [expr {$x + 0.2}]
            }
            if {$net in $virtual_grounds} {
                if {$net ni $under} {
                    via via3 $x $y0
                }
                along m4 $x $y0 $y1
                across m4 $y1 [expr {$x - 0.2}] [expr {$x1 + 0.6}] 0.6
            } else {
                via via2 $x $y0
                along m2 $x $y0 $y1
                via via2 $x $y1
                across m3 $y1 [expr {$x - 0.2}] [expr {$x1 + 0.6}] 0.5
            }
        }
        set x [expr {$x + $column_pitch}]
    }
    return $columns
}

# PORTS

proc layout::biquad::terminal {net layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# BIQUAD

proc layout::lapis_bq1 {} {
    namespace upvar biquad ota_gap ota_gap channel channel margin margin cells cells \
        ota_left ota_left ota_right ota_right switch_left switch_left \
        switch_right switch_right switch_top switch_top switch_bottom switch_bottom \
        switch_vss switch_vss switch_vdd switch_vdd array_left array_left \
        array_pins array_pins

    layout::lapis_ota
    layout::bq1_switches
    layout::bq1_caps
    foreach {instance cell} $cells {
        set bounds($instance) [biquad::bounds $cell]
    }

    if {"lapis_bq1" in [cellname list allcells]} {
        cellname delete lapis_bq1
    }
    cellname create lapis_bq1
    load lapis_bq1

    # PLACEMENT
    # Switch column and array to the right of the OTAs, centred on the gap
    # between them.
    lassign $bounds(xb) - - ota_width ota_height
    set a_bottom [expr {$ota_height + $ota_gap}]
    set top [expr {$a_bottom + $ota_height}]
    set middle [expr {$top / 2.0}]
    biquad::place lapis_ota xb 0 0 0
    biquad::place lapis_ota xa v 0 $top

    lassign $bounds(xswitches) - - switch_width switch_height
    set switch_x [expr {$ota_width + $channel}]
    set switch_y [expr {$middle - $switch_height / 2.0}]
    biquad::place bq1_switches xswitches 0 $switch_x $switch_y

    set array_x [expr {$switch_x + $switch_width + $channel}]
    set array_origin [expr {$array_x - $array_left}]
    biquad::place bq1_caps xarray 0 $array_origin $middle

    foreach {net y} $switch_left {
        dict set left $net [expr {$switch_y + $y}]
    }
    foreach {net y} $switch_right {
        dict set on_switch $net [expr {$switch_y + $y}]
    }
    foreach {net y} $array_pins {
        dict set on_array $net [expr {$middle + $y}]
    }

    # SHARED OTA LINES
    biquad::ota_lines $top

    # LEFT CHANNEL
    # OTA b connects directly and OTA a, flipped, in mirror image.
    set nets [dict create]
    foreach {pin y} $ota_right b {gbp gbn outp outn} a {gap gan v1p v1n} {
        dict set nets $b [list $y [dict get $left $b]]
        dict set nets $a [list [expr {$top - $y}] [dict get $left $a]]
    }
    biquad::left_channel $nets $ota_width $switch_x

    # COMMON MODE
    # vcmo runs through the gap between the OTAs to its line in the margin,
    # vcmi to the edge, changing to metal 2 under the shared lines.
    biquad::across m3 [dict get $left vcmo] -1.2 [expr {$switch_x + 0.7}]
    set y [dict get $left vcmi]
    biquad::across m3 $y 0.8 [expr {$switch_x + 0.7}]
    biquad::via via2 1.0 $y
    biquad::across m2 $y -$margin 1.2
    biquad::terminal vcmi m2 -$margin [expr {$y - 0.2}] [expr {0.5 - $margin}] [expr {$y + 0.2}]

    # RIGHT CHANNEL
    set columns [biquad::right_channel $on_switch $on_array [expr {$switch_x + $switch_width}] $array_x]

    # OUTPUTS
    # Output lines run on from the array's pins to the top and bottom edges.
    foreach {net edge} [list v1p $top outp $top v1n 0.0 outn 0.0] {
        set x [dict get $columns $net]
        rect m2 [expr {$x - 0.2}] [dict get $on_array $net] [expr {$x + 0.2}] $edge
        set inner [expr {$edge > 0 ? $edge - 0.5 : 0.5}]
        biquad::terminal $net m2 [expr {$x - 0.2}] $inner [expr {$x + 0.2}] $edge
    }

    # SIGNAL INPUTS
    # inp leaves at the top edge and inn at the bottom, on metal 4 beside the switch column.
    set x [expr {$switch_x - 5.0}]
    foreach net {inp inn} edge [list $top 0.0] {
        set y [dict get $left $net]
        biquad::across m3 $y [expr {$x - 0.2}] [expr {$switch_x + 0.7}]
        biquad::via via3 $x $y
        rect m4 [expr {$x - 0.2}] [expr {$y + ($edge > $y ? -0.2 : 0.2)}] [expr {$x + 0.2}] $edge
        set inner [expr {$edge > 0 ? $edge - 0.5 : 0.5}]
        biquad::terminal $net m4 [expr {$x - 0.2}] $inner [expr {$x + 0.2}] $edge
    }

    # SUPPLIES
    # vdd joins the inner straps of the two OTAs beside the switch column and
    # crosses it on metal 4 to its strap; vss runs along the top and the bottom.
    set column [expr {$switch_x - 1.5}]
    foreach y [list [expr {$ota_height - 1.0}] [expr {$a_bottom + 1.0}]] {
        biquad::across m3 $y $ota_width [expr {$column + 0.5}] 2.0
        biquad::via via3 $column $y
    }
    biquad::along m4 $column [expr {$ota_height - 1.0}] [expr {$a_bottom + 1.0}] 1.0
    set y [expr {$ota_height - 1.0}]
    set strap [expr {$switch_x + $switch_vdd}]
    biquad::across m4 $y [expr {$column - 0.5}] [expr {$strap + 0.3}] 1.0
    biquad::stack $strap $y
    biquad::via via3 0.8 $y
    biquad::across m4 $y -$margin 1.3 1.0
    biquad::terminal vdd m4 -$margin [expr {$y - 0.5}] [expr {0.5 - $margin}] [expr {$y + 0.5}]

    set strap [expr {$switch_x + $switch_vss}]
    rect m2 [expr {$strap - 0.3}] 0.0 [expr {$strap + 0.3}] $top
    rect m3 $ota_width 0.0 [expr {$strap + 0.3}] 2.0
    biquad::via via2 $strap 1.0
    set rail [expr {$array_x - 1.5}]
    rect m3 $ota_width [expr {$top - 2.0}] [expr {$rail + 0.5}] $top
    biquad::via via2 $strap [expr {$top - 1.0}]
    set y [dict get $on_array vss]
    rect m3 [expr {$rail - 0.5}] [expr {$y - 0.5}] [expr {$rail + 0.5}] $top
    rect m3 [expr {$rail - 0.5}] [expr {$y - 0.5}] [expr {$array_x + 0.6}] [expr {$y + 0.5}]
    biquad::terminal vss m3 [expr {$ota_width + 1.0}] [expr {$top - 1.0}] [expr {$ota_width + 3.0}] $top

    # CONTROL LINES
    foreach {net x} $switch_top {
        set x [expr {$switch_x + $x}]
        rect m2 [expr {$x - 0.2}] [expr {$switch_y + $switch_height - 0.5}] [expr {$x + 0.2}] $top
        biquad::terminal $net m2 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    foreach {net x} $switch_bottom {
        set x [expr {$switch_x + $x}]
        rect m2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$switch_y + 0.5}]
        biquad::terminal $net m2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
    }

    # PORTS AND PROBES
    # OTA lines at the left edge, virtual grounds where they leave their OTA
    foreach {pin y} $ota_left {
        set b [expr {$pin eq "ib" ? "ib_b" : [string map {t tb} $pin]}]
        set a [expr {$pin eq "ib" ? "ib_a" : [string map {t ta} $pin]}]
        biquad::terminal $b m2 -$margin [expr {$y - 0.17}] [expr {0.5 - $margin}] [expr {$y + 0.17}]
        if {$a ne $b} {
            set y [expr {$top - $y}]
            biquad::terminal $a m2 -$margin [expr {$y - 0.17}] [expr {0.5 - $margin}] [expr {$y + 0.17}]
        }
    }
    foreach pin {inp inn} b {gbp gbn} a {gap gan} {
        set y [dict get $ota_right $pin]
        biquad::terminal $b m2 $ota_width [expr {$y - 0.17}] [expr {$ota_width + 0.5}] [expr {$y + 0.17}]
        set y [expr {$top - $y}]
        biquad::terminal $a m2 $ota_width [expr {$y - 0.17}] [expr {$ota_width + 0.5}] [expr {$y + 0.17}]
    }

    select clear
    writeall force lapis_bq1
}

# Run as Magic's own script, it writes the GDS beside the cells it draws.
if {[info exists ::argv]
        && [file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    layout::lapis_bq1
    load lapis_bq1
    gds write lapis_bq1.gds
    quit -noprompt
}
