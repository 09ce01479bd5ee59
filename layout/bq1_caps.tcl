namespace eval layout::cap_array {
    namespace path ::layout
    # Unit cell of the generator at w = l = 4.85, relative to its bounding box centre
    variable half_w 3.355
    variable half_h 2.625
    variable mim_dx -0.73
    variable top_half 2.23
    variable top_edge 0.395
    variable strip_x 2.855
    variable strip_edge 0.06

    # Unrelated metal 3 keeps 1.34 um from a MIM edge (capm.11), so units of different
    # bottom plates cannot abut and every bottom-plate stub stops short of the facing row.
    variable pitch_x 7.85
    variable mim_clear 1.14

    variable vg_width 0.6
    variable vg_space 0.4
    variable vg_split 2.0
    variable spine_width 1.0
    variable spine_space 3.0
    variable d_width 0.5
    variable d_space 0.3
    variable centre_split 2.0
    variable via2_size 0.32
    variable stub_offset 0.6
    variable bus_step 1.0

    # Top plate and bottom plate of each kind in the half facing gan and gbn, then in the
    # mirrored half. K2 and K3 sit with the integrating capacitor they feed.
    variable roles {
        CA {gan v1p gap v1n}
        CB {gbn outp gbp outn}
        K1 {rap k1lp ran k1ln}
        K2 {gan inn gap inp}
        K3 {gbn inn gbp inp}
        K4 {rbp k4lp rbn k4ln}
        K5 {rap k5lp ran k5ln}
        K6 {rbp k6lp rbn k6ln}
    }

    # Top-plate nets gathered by spines on the right, inner spine first
    variable spines {{gan gbn} {gap gbp}}

    variable frame
    variable unit
}

proc layout::cap_array::via2 {x y} {
    variable via2_size
    set h [expr {$via2_size / 2.0}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc layout::cap_array::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc layout::cap_array::column_x {column} {
    variable pitch_x
    return [expr {$column * $pitch_x}]
}

proc layout::cap_array::mim_x {column} {
    variable mim_dx
    return [expr {[column_x $column] + $mim_dx}]
}

proc layout::cap_array::expand {blocks} {
    set units {}
    foreach {kind count} $blocks {
        for {set i 0} {$i < $count} {incr i} {lappend units $kind}
    }
    return $units
}

# ROLES AND BLOCKS

proc layout::cap_array::net {kind half side} {
    variable roles
    return [lindex [dict get $roles $kind] [expr {2 * $half + $side}]]
}

# Runs of one top-plate net along a row, each with its track level in the channel:
# runs led to the left edge stack outward from the left, runs led to a spine from the right.
proc layout::cap_array::vg_blocks {units half} {
    variable spines
    set blocks {}
    set column 0
    foreach kind $units {
        if {$kind ne "-"} {
            set vg [net $kind $half 0]
            if {[llength $blocks] > 0 && [lindex $blocks end 0] eq $vg
                    && [lindex $blocks end 2] == $column - 1} {
                lset blocks end 2 $column
            } else {
                set direction [expr {$vg in [lindex $spines $half] ? "right" : "left"}]
                lappend blocks [list $vg $column $column $direction]
            }
        }
        incr column
    }

    set leveled {}
    set level 0
    foreach block $blocks {
        if {[lindex $block 3] eq "left"} {lappend leveled [concat $block [incr level]]}
    }
    foreach block [lreverse $blocks] {
        if {[lindex $block 3] eq "right"} {lappend leveled [concat $block [incr level]]}
    }
    return $leveled
}

proc layout::cap_array::d_nets {rows half} {
    set nets {}
    foreach units $rows {
        foreach kind $units {
            if {$kind eq "-"} continue
            set d [net $kind $half 1]
            if {$d ni $nets} {lappend nets $d}
        }
    }
    return $nets
}

proc layout::cap_array::top_level {blocks} {
    set level 0
    foreach block $blocks {set level [expr {max($level, [lindex $block 4])}]}
    return $level
}

# VERTICAL PLAN

# Heights are measured outward from the centre line; rows are given from the outer edge
# inward. The centre channel takes bottom plates, so rows alternate outward from there.
proc layout::cap_array::plan {rows} {
    variable half_h
    variable strip_edge
    variable mim_clear
    variable vg_width
    variable vg_space
    variable vg_split
    variable d_width
    variable d_space
    variable centre_split

    set inward [lreverse $rows]
    set count [llength $inward]
    set d_pitch [expr {$d_width + $d_space}]
    set vg_pitch [expr {$vg_width + $vg_space}]

    set first [lindex $inward 0]
    set tracks [llength [d_nets [list $first] 0]]
    set offset [expr {$centre_split / 2.0}]
    set edge [expr {$offset + $tracks * $d_pitch - $d_space + $mim_clear}]
    set plan [dict create]
    dict set plan channel -1 [list d $offset $edge {} $first]

    for {set k 0} {$k <= $count} {incr k} {
        set bottom $edge
        set top [expr {$bottom + 2 * $half_h}]
        dict set plan row $k [list $bottom $top]
        if {$k == $count} break

        set inner [lindex $inward $k]
        set outer [expr {$k + 1 < $count ? [lindex $inward [expr {$k + 1}]] : {}}]
        if {$k % 2 == 0} {
            set lower [vg_blocks $inner 0]
            set upper [vg_blocks $outer 0]
            set shared [expr {[llength $lower] == 1 && [llength $upper] == 1
                && [lindex $lower 0 0] eq [lindex $upper 0 0]}]
            set gap $mim_clear
            if {!$shared} {
                set levels [expr {[top_level $lower] + [top_level $upper]}]
                set split [expr {[llength $lower] && [llength $upper] ? $vg_split : $vg_space}]
                set gap [expr {max($gap, 2 * ($vg_space - $strip_edge)
                    + $levels * $vg_pitch - 2 * $vg_space + $split)}]
            }
            dict set plan channel $k [list vg $top [expr {$top + $gap}] $inner $outer $shared]
        } else {
            set tracks [llength [d_nets [list $inner $outer] 0]]
            set gap [expr {2 * $mim_clear + max(0, $tracks * $d_pitch - $d_space)}]
            dict set plan channel $k [list d $top [expr {$top + $gap}] $inner $outer]
        }
        set edge [expr {$top + $gap}]
    }
    return $plan
}

# DUMMIES

# The generator draws the first unit; every other unit is a copy of that cell.
proc layout::cap_array::place_unit {name x y} {
    variable half_w
    variable half_h
    variable unit
    set x0 [um [expr {$x - $half_w}]]
    set y0 [um [expr {$y - $half_h}]]
    box values $x0 $y0 $x0 $y0
    if {$unit eq ""} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4.85 l 4.85
        set unit [instance list celldef $name]
    } else {
        getcell $unit
        identify $name
    }
}

proc layout::cap_array::short_dummy {x y} {
    variable mim_dx
    variable top_half
    variable strip_x
    rect m4 [expr {$x + $mim_dx + $top_half - 0.1}] [expr {$y - 1.0}] \
        [expr {$x + $strip_x + 0.1}] [expr {$y + 1.0}]
}

proc layout::cap_array::join_plates {x y} {
    variable half_w
    variable half_h
    variable pitch_x
    rect m3 [expr {$x + $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $pitch_x - $half_w}] [expr {$y + $half_h}]
}

# A dummy column is chained in the free strip of its plates, on metal 3 across bottom-plate
# channels and on metal 2 under top-plate channels, so that vss crosses no top-plate net.
proc layout::cap_array::chain_column {x sign plan} {
    set x0 [expr {$x + 2.0}]
    set x1 [expr {$x + 2.5}]
    set xv [expr {$x + 2.25}]
    dict for {k channel} [dict get $plan channel] {
        lassign $channel kind bottom top
        if {$k == -1} {set bottom [expr {-$top}]}
        if {$kind eq "d"} {
            rect m3 $x0 [expr {$sign * $bottom}] $x1 [expr {$sign * $top}]
        } else {
            rect m2 $x0 [expr {$sign * ($bottom - 0.6)}] $x1 [expr {$sign * ($top + 0.6)}]
            via2 $xv [expr {$sign * ($bottom - 0.35)}]
            via2 $xv [expr {$sign * ($top + 0.35)}]
        }
    }
}

proc layout::cap_array::draw_units {half sign plan inward columns} {
    variable half_h
    set count [llength $inward]
    for {set k 0} {$k <= $count} {incr k} {
        set y [expr {$sign * ([lindex [dict get $plan row $k] 0] + $half_h)}]
        set units [expr {$k < $count ? [lindex $inward $k] : [lrepeat $columns -]}]
        set units [concat - $units -]
        for {set c -1} {$c <= $columns} {incr c} {
            set x [column_x $c]
            place_unit [format u%d_%02d_%02d $half $k [expr {$c + 1}]] $x $y
            if {[lindex $units [expr {$c + 1}]] ne "-"} continue
            short_dummy $x $y
            if {$c < $columns && ($k == $count || [lindex $units [expr {$c + 2}]] eq "-")} {
                join_plates $x $y
            }
        }
    }
}

# TOP-PLATE CHANNELS

# Returns the channel's tracks as {net x0 x1 y clear}, y in half coordinates; clear tells
# that the track may run on to the left edge without crossing a stub.
proc layout::cap_array::vg_channel {half sign channel} {
    variable top_edge
    variable strip_edge
    variable vg_width
    variable vg_space
    variable frame
    lassign $channel - bottom top inner outer shared

    set tracks {}
    set pitch [expr {$vg_width + $vg_space}]
    foreach units [list $inner $outer] side {1 -1} {
        if {$units eq {}} continue
        set edge [expr {$side > 0 ? $bottom : $top}]
        set plate [expr {$edge - $side * ($top_edge + 0.1)}]
        set blocks [vg_blocks $units $half]
        foreach block $blocks {
            lassign $block vg first last direction level
            if {$shared} {
                set center [expr {($bottom + $top) / 2.0}]
            } else {
                set center [expr {$edge + $side * ($vg_space - $strip_edge
                    + ($level - 1) * $pitch + $vg_width / 2.0)}]
            }
            set reach [expr {$center + $side * $vg_width / 2.0}]
            for {set c $first} {$c <= $last} {incr c} {
                set xm [mim_x $c]
                rect m4 [expr {$xm - 0.5}] [expr {$sign * $plate}] \
                    [expr {$xm + 0.5}] [expr {$sign * $reach}]
            }
            set x0 [expr {[mim_x $first] - 0.5}]
            set x1 [expr {[mim_x $last] + 0.5}]
            if {$direction eq "left"} {set x0 [dict get $frame bus_left]}
            set clear [expr {$shared || [llength $blocks] == 1 || $direction eq "left"}]
            lappend tracks [list $vg $x0 $x1 $center $clear]
        }
    }
    return $tracks
}

# BOTTOM-PLATE CHANNELS

# Each net takes one metal 2 track; stubs of metal 3 cross the others to reach it, those of
# the inner row beside the unit centre and those of the outer row on the other side.
proc layout::cap_array::d_channel {k half sign channel} {
    variable mim_clear
    variable d_width
    variable d_space
    variable stub_offset
    variable frame
    lassign $channel - bottom top inner outer

    set nets [d_nets [list $inner $outer] $half]
    set base [expr {$bottom + ($k == -1 ? 0 : $mim_clear) + $d_width / 2.0}]
    set centers [dict create]
    foreach d $nets {
        dict set centers $d [expr {$base + [dict size $centers] * ($d_width + $d_space)}]
    }

    set reach [dict create]
    foreach units [list $inner $outer] side {1 -1} {
        set plate [expr {$side > 0 ? $bottom : $top}]
        set c 0
        foreach kind $units {
            if {$kind ne "-"} {
                set d [net $kind $half 1]
                set center [dict get $centers $d]
                set xs [expr {[mim_x $c] + $side * $stub_offset}]
                set end [expr {$center + $side * $d_width / 2.0}]
                rect m3 [expr {$xs - $d_width / 2.0}] [expr {$sign * $plate}] \
                    [expr {$xs + $d_width / 2.0}] [expr {$sign * $end}]
                via2 $xs [expr {$sign * $center}]
                if {![dict exists $reach $d] || [dict get $reach $d] < $xs} {
                    dict set reach $d $xs
                }
            }
            incr c
        }
    }

    set bus_via [dict get $frame bus_via]
    set tracks {}
    foreach d $nets {
        set center [dict get $centers $d]
        set x1 [expr {[dict get $reach $d] + $d_width / 2.0}]
        rect m2 [expr {$bus_via - $d_width / 2.0}] [expr {$sign * ($center - $d_width / 2.0)}] \
            $x1 [expr {$sign * ($center + $d_width / 2.0)}]
        via2 $bus_via [expr {$sign * $center}]
        lappend tracks [list $d $bus_via $x1 $center 1]
    }
    return $tracks
}

# SPINES AND PINS

# Each net leaves at the left edge on the usable track nearest the middle of its half.
proc layout::cap_array::pin_track {tracks middle} {
    set pin {}
    foreach track $tracks {
        if {![lindex $track 4]} continue
        set y [lindex $track 3]
        if {$pin eq {} || abs($y - $middle) < abs([lindex $pin 3] - $middle)} {set pin $track}
    }
    return $pin
}

proc layout::cap_array::vg_net {net tracks half sign middle} {
    variable vg_width
    variable spine_width
    variable spine_space
    variable spines
    variable frame
    set bus_left [dict get $frame bus_left]
    set w [expr {$vg_width / 2.0}]

    set index [lsearch [lindex $spines $half] $net]
    set spine [expr {[dict get $frame spine_x] + $index * ($spine_width + $spine_space)
        + $spine_width}]
    set ys {}
    foreach track $tracks {
        lassign $track - x0 x1 y
        lappend ys $y
        if {$index >= 0} {set x1 $spine}
        rect m4 $x0 [expr {$sign * ($y - $w)}] $x1 [expr {$sign * ($y + $w)}]
    }
    if {$index >= 0} {
        rect m4 [expr {$spine - $spine_width}] [expr {$sign * ([tcl::mathfunc::min {*}$ys] - $w)}] \
            $spine [expr {$sign * ([tcl::mathfunc::max {*}$ys] + $w)}]
    }

    lassign [pin_track $tracks $middle] - - x1 y
    rect m4 $bus_left [expr {$sign * ($y - $w)}] $x1 [expr {$sign * ($y + $w)}]
    pin $net m4 $bus_left [expr {$sign * ($y - $w)}] [expr {$bus_left + 0.6}] \
        [expr {$sign * ($y + $w)}]
}

# Bottom-plate tracks change to metal 3 at the bus and cross the metal 2 spines to their own.
proc layout::cap_array::d_net {net tracks half sign middle} {
    variable d_width
    variable bus_step
    variable frame
    set bus_left [dict get $frame bus_left]
    set bus_via [dict get $frame bus_via]
    set w [expr {$d_width / 2.0}]

    set index [lsearch [lindex [dict get $frame d_order] $half] $net]
    set xs [expr {$bus_via - $bus_step * ($index + 1)}]
    set pin_y [lindex [pin_track $tracks $middle] 3]
    set ys {}
    foreach track $tracks {
        set y [lindex $track 3]
        lappend ys $y
        set x0 [expr {$y == $pin_y ? $bus_left : $xs - $w}]
        rect m3 $x0 [expr {$sign * ($y - $w)}] [expr {$bus_via + $w}] [expr {$sign * ($y + $w)}]
        via2 $xs [expr {$sign * $y}]
    }
    rect m2 [expr {$xs - $w}] [expr {$sign * ([tcl::mathfunc::min {*}$ys] - $w)}] \
        [expr {$xs + $w}] [expr {$sign * ([tcl::mathfunc::max {*}$ys] + $w)}]
    pin $net m3 $bus_left [expr {$sign * ($pin_y - $w)}] [expr {$bus_left + 0.6}] \
        [expr {$sign * ($pin_y + $w)}]
}

# DRAWING

proc layout::cap_array::draw {cell columns rows} {
    variable half_w
    variable half_h
    variable bus_step
    variable frame

    variable unit
    set checking [drc status]
    drc off

    # A cell left on disk by an earlier run is cleared, not drawn over
    load $cell
    select top cell
    select area
    delete
    box values 0 0 0 0
    set unit ""

    set plan [plan $rows]
    set inward [lreverse $rows]
    set count [llength $inward]
    set left_dummy [column_x -1]
    set right_dummy [column_x $columns]
    set bus_via [expr {$left_dummy - $half_w - 1.5}]

    # Mirrored nets share a bus position
    set d_order [list [d_nets $inward 0] [d_nets $inward 1]]
    set frame [dict create bus_via $bus_via \
        bus_left [expr {$bus_via - $bus_step * [llength [lindex $d_order 0]] - 0.75}] \
        spine_x [expr {$right_dummy + $half_w + 1.0}] \
        d_order $d_order]
    set middle [expr {([lindex [dict get $plan row 0] 0]
        + [lindex [dict get $plan row [expr {$count - 1}]] 1]) / 2.0}]

    foreach half {0 1} sign {1 -1} {
        draw_units $half $sign $plan $inward $columns
        chain_column $left_dummy $sign $plan
        chain_column $right_dummy $sign $plan

        set vg_tracks [dict create]
        set d_tracks [dict create]
        dict for {k channel} [dict get $plan channel] {
            if {[lindex $channel 0] eq "vg"} {
                foreach track [vg_channel $half $sign $channel] {
                    dict lappend vg_tracks [lindex $track 0] $track
                }
            } else {
                foreach track [d_channel $k $half $sign $channel] {
                    dict lappend d_tracks [lindex $track 0] $track
                }
            }
        }
        dict for {net tracks} $vg_tracks {vg_net $net $tracks $half $sign $middle}
        dict for {net tracks} $d_tracks {d_net $net $tracks $half $sign $middle}
    }

    # Ground pin at the upper left corner dummy
    set y [expr {[lindex [dict get $plan row $count] 0] + $half_h}]
    set bus_left [dict get $frame bus_left]
    rect m3 $bus_left [expr {$y - 0.5}] [expr {$left_dummy - $half_w + 0.2}] [expr {$y + 0.5}]
    pin vss m3 $bus_left [expr {$y - 0.5}] [expr {$bus_left + 0.6}] [expr {$y + 0.5}]

    select clear
    writeall force $cell {*}[cellname list children $cell]
    if {$checking} {drc on}
}

# ARRAY OF THE FIRST BIQUAD

# Rows from the outer edge to the centre line, 28 units wide, "-" a dummy. CB rows lie outside,
# CA rows inside them, each pair of rows mirrored about the middle of the half, with K2 and K3
# near that middle. The two middle rows hold K1 with K5 and K4 with K6, alternating unit by
# unit symmetrically about the row's centre.
proc layout::bq1_caps {} {
    set rows {}
    foreach blocks {
        {CB 27 - 1}
        {CB 28}
        {CB 28}
        {CB 13 K3 2 CB 13}
        {CA 28}
        {CA 14 K2 1 CA 13}
        {CA 13 K2 2 CA 13}
        {CA 14 K2 1 CA 13}
        {- 5 K5 1 K1 1 K5 2 K1 1 K5 1 K1 1 K5 1 K1 1 K5 1 K1 1 K5 1 K1 1 K5 2 K1 1 K5 1 CA 1 - 5}
        {- 2 K4 1 K6 1 K4 1 K6 1 K4 2 K6 1 K4 1 K6 1 K4 2 K6 1 K4 2 K6 1 K4 1 K6 1 K4 2 K6 1 K4 1
            K6 1 K4 1 CA 1 - 2}
        {CA 28}
        {CA 13 K2 2 CA 13}
        {CA 13 K2 1 CA 14}
        {CA 28}
        {CB 13 K3 2 CB 13}
        {CB 28}
        {CB 28}
        {CB 28}
    } {
        lappend rows [layout::cap_array::expand $blocks]
    }
    layout::cap_array::draw bq1_caps 28 $rows
}
