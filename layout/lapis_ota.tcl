namespace eval layout::ota {
    namespace path ::layout
    variable pitch 0.6
    variable gap 0.6
    variable group_gap 3.0
    variable riser_pitch 0.7
}

# DRAWING PRIMITIVES

proc layout::ota::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc layout::ota::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc layout::ota::via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The generators set variables in the caller's frame, so they run in a frame of their own.
# Rotation keeps the lower left corner in place.
proc layout::ota::device {model name x y rotated args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    if {$rotated} {
        select cell $name
        clockwise 90
        select clear
    }
}

proc layout::ota::pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

proc layout::ota::tap_layers {kind} {
    if {$kind eq "n"} {
        return {psubdiff psubdiffcont}
    }
    return {nsubdiff nsubdiffcont}
}

# Lines of local interconnect along the middle of a tap loop
proc layout::ota::loop_lines {x0 y0 x1 y1} {
    return [list [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]]
}

# Tap diffusion loop; returns its lines
proc layout::ota::loop {diff x0 y0 x1 y1} {
    set width 0.41
    rect $diff $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $diff $x0 [expr {$y1 - $width}] $x1 $y1
    rect $diff $x0 $y0 [expr {$x0 + $width}] $y1
    rect $diff [expr {$x1 - $width}] $y0 $x1 $y1

    lassign [loop_lines $x0 $y0 $x1 $y1] left bottom right top
    rect locali $left $bottom $right [expr {$bottom + 0.17}]
    rect locali $left [expr {$top - 0.17}] $right $top
    rect locali $left $bottom [expr {$left + 0.17}] $top
    rect locali [expr {$right - 0.17}] $bottom $right $top
    return [list $left $bottom $right $top]
}

# Contacts on the top, left and right sides of a loop, kept off the corners
proc layout::ota::contacts {contact x0 y0 x1 y1} {
    lassign [loop_lines $x0 $y0 $x1 $y1] left bottom right top
    rect $contact [expr {$x0 + 0.5}] [expr {$top - 0.17}] [expr {$x1 - 0.5}] $top
    rect $contact $left [expr {$y0 + 0.5}] [expr {$left + 0.17}] [expr {$y1 - 0.5}]
    rect $contact [expr {$right - 0.17}] [expr {$y0 + 0.5}] $right [expr {$y1 - 0.5}]
}

# Tap ring of a group, bottom contacts kept off the tie point at the lower left
proc layout::ota::ring {kind x0 y0 x1 y1} {
    lassign [tap_layers $kind] diff contact
    lassign [loop $diff $x0 $y0 $x1 $y1] left bottom
    contacts $contact $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 1.0}] $bottom [expr {$x1 - 0.5}] [expr {$bottom + 0.17}]
}

# Substrate ring around the cell under both straps, tied up to the vss strap along the bottom
proc layout::ota::guard {width height} {
    set x0 0.2
    set y0 0.3
    set x1 [expr {$width - 0.2}]
    set y1 [expr {$height - 0.3}]
    lassign [loop psubdiff $x0 $y0 $x1 $y1] left bottom
    contacts psubdiffcont $x0 $y0 $x1 $y1

    # Bottom side alternates diffusion contacts and stacks up to the strap
    set y [expr {$bottom + 0.085}]
    set x [expr {$x0 + 0.5}]
    while {$x + 10.0 < $x1} {
        rect psubdiffcont $x $bottom [expr {$x + 8.0}] [expr {$bottom + 0.17}]
        set tie [expr {$x + 9.0}]
        rect mcon [expr {$tie - 0.085}] [expr {$y - 0.085}] [expr {$tie + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$tie - 0.2}] [expr {$y - 0.2}] [expr {$tie + 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$tie - 0.13}] [expr {$y - 0.13}] [expr {$tie + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$tie - 0.25}] [expr {$y - 0.25}] [expr {$tie + 0.25}] [expr {$y + 0.25}]
        via2 $tie $y
        set x [expr {$x + 10.0}]
    }
}

proc layout::ota::strip {kind x y0 y1} {
    lassign [tap_layers $kind] diff contact
    rect $diff [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect locali [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.6}] [expr {$x + 0.085}] [expr {$y1 - 0.6}]
}

# FLOORPLAN DATA

# A unit is name, device, w, l, fingers, gate net, the net of each source or drain column,
# and whether it is turned a quarter so that a long gate runs vertically
proc layout::ota::unit {name model w l nf gate source drain {rotated 0}} {
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    return [list $name $model $w $l $nf $gate $columns $rotated]
}

proc layout::ota::dummy {name model w l net {rotated 0}} {
    return [unit $name $model $w $l 1 $net $net $net $rotated]
}

proc layout::ota::units {prefix count model w l nf gate source drain {rotated 0}} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [unit ${prefix}_$i $model $w $l $nf $gate $source $drain $rotated]
    }
    return $out
}

# ABBA blocks, with one AB pair in the middle when the count is odd
proc layout::ota::interleave {a b} {
    set n [llength $a]
    set blocks [expr {$n / 2}]
    set middle [expr {$blocks / 2}]
    set out {}
    set i 0
    for {set k 0} {$k <= $blocks} {incr k} {
        if {$n % 2 && $k == $middle} {
            lappend out [lindex $a $i] [lindex $b $i]
            incr i
        }
        if {$k == $blocks} break
        lappend out [lindex $a $i] [lindex $b $i] [lindex $b [expr {$i + 1}]] [lindex $a [expr {$i + 1}]]
        incr i 2
    }
    return $out
}

# Each group's units fall evenly along the sequence
proc layout::ota::spread {groups} {
    set keyed {}
    foreach group $groups {
        set count [llength $group]
        for {set k 0} {$k < $count} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $count}] [lindex $group $k]]
        }
    }
    set out {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend out [lindex $item 1]
    }
    return $out
}

# Bands from the bottom up; a band is groups side by side sharing the wires above and below,
# a group is kind, body net, units and alignment, or the capacitors
proc layout::ota::bands {} {
    set nmos nfet_01v8
    set nmos_lvt nfet_01v8_lvt
    set pmos pfet_01v8
    set pmos_lvt pfet_01v8_lvt
    set bands {}

    # TRIM DAC AND ITS REFERENCE
    set dac [list [dummy xdd_0 $nmos 2 16 vss 1]]
    lappend dac {*}[spread [list \
        [units xr2 17 $nmos 2 16 1 vdr vss vdr 1] \
        [units xd4 16 $nmos 2 16 1 vdr vss d4 1] \
        [units xd3 8 $nmos 2 16 1 vdr vss d3 1] \
        [units xd2 4 $nmos 2 16 1 vdr vss d2 1] \
        [units xd1 2 $nmos 2 16 1 vdr vss d1 1] \
        [units xd0 1 $nmos 2 16 1 vdr vss d0 1]]]
    lappend dac [dummy xdd_1 $nmos 2 16 vss 1]
    set ref [units xr0 3 $pmos 0.42 20 1 ib vdd vdr 1]
    lappend ref [unit xr1 $pmos 1 20 1 ib vdd vdr 1]
    lappend bands [list [list n vss $dac left] [list p vdd $ref left]]

    # SINKS AND NMOS CASCODES
    set row [list [dummy xkd_0 $nmos 1 8 vss 1]]
    lappend row {*}[interleave [units xka 13 $nmos 1 8 1 cmc vss fa 1] [units xkb 13 $nmos 1 8 1 cmc vss fb 1]]
    lappend row [dummy xkd_1 $nmos 1 8 vss 1] [dummy xsd_0 $nmos 1 8 vss 1] [unit xn2 $nmos 1 8 1 vbn vss rr 1]
    lappend row {*}[interleave [units xsa 7 $nmos 1 8 1 vbn vss fa 1] [units xsb 7 $nmos 1 8 1 vbn vss fb 1]]
    lappend row [unit xp0 $nmos 1 8 1 vbn vss vcp 1] [dummy xsd_1 $nmos 1 8 vss 1]
    lappend row [dummy xnd_0 $nmos 2 1 vss] [unit xn1 $nmos 2 1 1 vcn rr vbn]
    lappend row {*}[interleave [units xna 5 $nmos 2 1 2 vcn fa outn] [units xnb 5 $nmos 2 1 2 vcn fb outp]]
    lappend row [dummy xnd_1 $nmos 2 1 vss]
    lappend bands [list [list n vss $row left]]

    # SWITCHES, INVERTERS AND CMFB CAPACITORS
    set row [list [unit xc1 $nmos 0.42 16 1 vcn vss vcn 1]]
    for {set k 0} {$k < 5} {incr k} {
        lappend row [unit xi${k}n $nmos 0.42 0.15 1 t$k vss tb$k]
    }
    lappend row [unit xw3 $nmos_lvt 0.42 0.35 1 c1 sq cmc] [unit xw4 $nmos_lvt 0.42 0.35 1 c2 vbn sq]
    lappend row [unit xw7 $nmos_lvt 0.42 0.35 1 c1 sr cmc] [unit xw8 $nmos_lvt 0.42 0.35 1 c2 vbn sr]
    lappend row [unit xw1n $nmos_lvt 0.42 0.35 1 c1 sp outp] [unit xw2n $nmos_lvt 0.42 0.35 1 c2 vcmo sp]
    lappend row [unit xw5n $nmos_lvt 0.42 0.35 1 c1 sn outn] [unit xw6n $nmos_lvt 0.42 0.35 1 c2 vcmo sn]
    for {set k 0} {$k < 5} {incr k} {
        set gate_a [expr {$k == 4 ? "t4" : "tb$k"}]
        set gate_b [expr {$k == 4 ? "tb4" : "t$k"}]
        lappend row [unit xga$k $nmos_lvt 0.42 0.35 1 $gate_a d$k fa] [unit xgb$k $nmos_lvt 0.42 0.35 1 $gate_b d$k fb]
    }
    lappend bands [list [list n vss $row left] caps]

    # TAIL, PMOS CASCODES AND SWITCHES
    set row [list [dummy xtd_0 $pmos 4 8 vdd 1]]
    lappend row {*}[units xt 23 $pmos 4 8 1 ib vdd ts 1]
    lappend row [dummy xtd_1 $pmos 4 8 vdd 1]
    for {set k 0} {$k < 5} {incr k} {
        lappend row [unit xi${k}p $pmos 0.42 0.15 1 t$k vdd tb$k]
    }
    lappend row [unit xp2 $pmos_lvt 0.42 4 1 vcp vdd vcp]
    lappend row [unit xw1p $pmos_lvt 0.84 0.35 1 c1b sp outp] [unit xw2p $pmos_lvt 0.84 0.35 1 c2b vcmo sp]
    lappend row [unit xw5p $pmos_lvt 0.84 0.35 1 c1b sn outn] [unit xw6p $pmos_lvt 0.84 0.35 1 c2b vcmo sn]
    lappend row [dummy xqd_0 $pmos_lvt 2 1 vdd] [unit xb1 $pmos_lvt 2 1 1 vcp ibs ib]
    lappend row {*}[interleave [units xqa 5 $pmos_lvt 2 1 2 vcp pa outn] [units xqb 5 $pmos_lvt 2 1 2 vcp pb outp]]
    lappend row [dummy xqd_1 $pmos_lvt 2 1 vdd]
    lappend bands [list [list p vdd $row left]]

    # PMOS SOURCES AND INPUT PAIR
    set row [list [dummy xpd_0 $pmos 4 8 vdd 1] [unit xb0 $pmos 4 8 1 ib vdd ibs 1] [unit xn0 $pmos 4 8 1 ib vdd vbn 1]]
    lappend row {*}[interleave [units xpa 9 $pmos 4 8 1 ib vdd pa 1] [units xpb 9 $pmos 4 8 1 ib vdd pb 1]]
    lappend row [unit xc0 $pmos 4 8 1 ib vdd vcn 1] [dummy xpd_1 $pmos 4 8 vdd 1]
    set pair [list [dummy xid_0 $pmos_lvt 30 2 ts]]
    lappend pair {*}[interleave [units x1 4 $pmos_lvt 30 2 2 inp ts fa] [units x2 4 $pmos_lvt 30 2 2 inn ts fb]]
    lappend pair [dummy xid_1 $pmos_lvt 30 2 ts]
    lappend bands [list [list p vdd $row left] [list p ts $pair right]]

    return $bands
}

proc layout::ota::caps {} {
    return {
        {xcca outp cmc}
        {xccb outn cmc}
        {xcsa sp sq}
        {xcsb sn sr}
    }
}

# NET BOOKKEEPING

proc layout::ota::addunique {listname item} {
    upvar $listname l
    if {[lsearch -exact $l $item] < 0} {
        lappend l $item
    }
}

# Nets wired below and above a group: a plain unit takes its columns down and its gates up,
# a turned one its drain and gate down and its source up
proc layout::ota::group_nets {group} {
    if {$group eq "caps"} {
        set below {}
        foreach cap [caps] {
            addunique below [lindex $cap 1]
            addunique below [lindex $cap 2]
        }
        return [list $below {}]
    }
    lassign $group kind body units
    set below [list $body]
    set above {}
    foreach u $units {
        lassign $u name model w l nf gate columns rotated
        if {$rotated} {
            addunique below [lindex $columns 1]
            addunique below $gate
            addunique above [lindex $columns 0]
        } else {
            foreach cap $columns {
                addunique below $cap
            }
            addunique above $gate
        }
    }
    return [list $below $above]
}

proc layout::ota::band_nets {band} {
    set below {}
    set above {}
    foreach group $band {
        lassign [group_nets $group] group_below group_above
        foreach net $group_below {
            addunique below $net
        }
        foreach net $group_above {
            addunique above $net
        }
    }
    return [list $below $above]
}

# Unit footprint along the row and the offset of its diffusion inside the generator's cell
proc layout::ota::footprint {u} {
    lassign $u name model w l nf gate columns rotated
    set off [expr {[string match p* $model] ? 0.18 : 0.0}]
    set length [expr {$nf * $l + ($nf + 1) * 0.29}]
    if {$rotated} {
        set height [expr {$w + ($off > 0 ? 0.81 : 0.57)}]
        return [list $height $off]
    }
    return [list $length $off]
}

# Rows of wide fingers get a tap strip between units, for latch-up (LU.3)
proc layout::ota::unit_gap {units} {
    variable gap
    foreach u $units {
        if {[lindex $u 2] > 12 && ![lindex $u 7]} {
            return 1.6
        }
    }
    return $gap
}

proc layout::ota::group_width {group} {
    if {$group eq "caps"} {
        return [expr {[llength [caps]] * 19.5}]
    }
    set units [lindex $group 2]
    set spacing [unit_gap $units]
    set x [expr {0.41 + 1.2}]
    set vt ""
    foreach u $units {
        set lvt [string match *lvt [lindex $u 1]]
        if {$vt ne "" && $lvt != $vt} {
            set x [expr {$x + 0.6}]
        }
        set vt $lvt
        set x [expr {$x + [lindex [footprint $u] 0] + $spacing}]
    }
    return [expr {$x - $spacing + 1.2 + 0.41}]
}

proc layout::ota::band_width {band} {
    variable group_gap
    set width 0
    foreach group $band {
        set width [expr {$width + [group_width $group] + $group_gap}]
    }
    return [expr {$width - $group_gap}]
}

# WIRING

proc layout::ota::bar {net y x0 x1} {
    variable riser
    variable bars
    if {[dict exists $riser $net]} {
        set x0 [expr {min($x0, [dict get $riser $net] - 0.25)}]
    }
    rect metal2 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    dict lappend bars $net [list $y $x0 $x1]
}

proc layout::ota::stub {x y ybar} {
    if {$ybar < $y} {
        rect metal1 [expr {$x - 0.115}] [expr {$ybar - 0.16}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ybar + 0.16}]
    }
    via1 $x $ybar
}

# PLACEMENT

# Places one group from x0 with its ring bottom given; returns the ring top and the terminals,
# each as net, side, x and the y where the stub starts
proc layout::ota::place_group {group x0 ring_bottom} {
    lassign $group kind body units
    set spacing [unit_gap $units]
    set base [expr {$ring_bottom + 0.91}]
    set terminals {}
    set strips {}
    set top 0
    set x [expr {$x0 + 0.41 + 1.2}]
    set vt ""
    foreach u $units {
        lassign $u name model w l nf gate columns rotated
        set lvt [string match *lvt $model]
        if {$vt ne "" && $lvt != $vt} {
            set x [expr {$x + 0.6}]
        }
        set vt $lvt
        lassign [footprint $u] size off
        set pmos [expr {$off > 0}]
        set pad [expr {$off + 0.13 + $w + ($pmos ? 0.205 : 0.16)}]
        set length [expr {$nf * $l + ($nf + 1) * 0.29 + 2 * $off}]
        if {$rotated} {
            device $model $name $x [expr {$base - $off}] 1 w $w l $l nf 1 guard 0 topc 1 botc 0
            set bottom [expr {$base - $off}]
            set column_x [expr {$x + $off + 0.13 + $w / 2.0}]
            lappend terminals [list [lindex $columns 0] above $column_x [expr {$bottom + $length - $off - 0.2}]]
            lappend terminals [list [lindex $columns 1] below $column_x [expr {$bottom + $off + 0.2}]]
            lappend terminals [list $gate below [expr {$x + $pad + 0.115}] [expr {$bottom + $off + 0.4}]]
            set top [expr {max($top, $bottom + $length)}]
        } else {
            set left [expr {$x - $off}]
            set bottom [expr {$base - $off}]
            device $model $name $left $bottom 0 w $w l $l nf $nf guard 0 topc 1 botc 0
            set diffusion [expr {$bottom + $off + 0.13}]
            for {set i 0} {$i <= $nf} {incr i} {
                set column_x [expr {$x + 0.145 + $i * ($l + 0.29)}]
                lappend terminals [list [lindex $columns $i] below $column_x [expr {$diffusion + 0.05}]]
            }
            for {set i 0} {$i < $nf} {incr i} {
                set gate_x [expr {$x + 0.29 + $i * ($l + 0.29) + $l / 2.0}]
                lappend terminals [list $gate above $gate_x [expr {$bottom + $pad}]]
            }
            set top [expr {max($top, $bottom + $pad + 0.23)}]
        }
        set x [expr {$x + $size + $spacing}]
        lappend strips [expr {$x - $spacing / 2.0}]
    }

    set right [expr {$x - $spacing + 1.2 + 0.41}]
    set ring_top [expr {$top + 0.5 + 0.41}]
    ring $kind $x0 $ring_bottom $right $ring_top
    if {$spacing > 1} {
        foreach strip_x [lrange $strips 0 end-1] {
            strip $kind $strip_x $ring_bottom $ring_top
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$right + 0.2}] [expr {$ring_top + 0.2}]
    }

    # Body tie at the lower left of the ring
    set tie_x [expr {$x0 + 0.6}]
    set tie_y [expr {$ring_bottom + 0.205}]
    rect mcon [expr {$tie_x - 0.085}] [expr {$tie_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tie_y + 0.085}]
    rect metal1 [expr {$tie_x - 0.145}] [expr {$tie_y - 0.2}] [expr {$tie_x + 0.145}] [expr {$tie_y + 0.145}]
    lappend terminals [list $body below $tie_x [expr {$tie_y - 0.1}]]
    return [list $ring_top $terminals]
}

# Capacitors from the left edge given; their terminals go down on metal 3
proc layout::ota::place_caps {left cap_y bar_y} {
    set k 0
    set terminals {}
    foreach c [caps] {
        lassign $c name top bottom
        set cap_x [expr {$left + $k * 19.5}]
        device cap_mim_m3_1 $name $cap_x $cap_y 0 w 15.7 l 15.7

        # Top plate via kept 1.34 um from the bottom plate (capm.11)
        set top_x [expr {$cap_x + 2.0}]
        rect metal4 [expr {$top_x - 0.5}] [expr {$cap_y - 2.2}] [expr {$top_x + 0.5}] [expr {$cap_y + 1.0}]
        via3 $top_x [expr {$cap_y - 1.9}]
        set y [dict get $bar_y $top]
        rect metal3 [expr {$top_x - 0.2}] [expr {$y - 0.2}] [expr {$top_x + 0.2}] [expr {$cap_y - 1.9}]
        via2 $top_x $y
        lappend terminals [list $top $top_x]

        set bottom_x [expr {$cap_x + 9.0}]
        set y [dict get $bar_y $bottom]
        rect metal3 [expr {$bottom_x - 0.2}] [expr {$y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$cap_y + 0.5}]
        via2 $bottom_x $y
        lappend terminals [list $bottom $bottom_x]
        incr k
    }
    return $terminals
}

proc layout::ota::place_band {band} {
    variable y
    variable x0
    variable xend
    variable pitch
    variable group_gap
    variable regions

    lassign [band_nets $band] below above
    set bar_y [dict create]
    set level [expr {$y + 0.5}]
    foreach net $below {
        dict set bar_y $net $level
        set level [expr {$level + $pitch}]
    }
    set ring_bottom [expr {$level + 0.2}]

    set extent [dict create]
    set upward {}
    set top $ring_bottom
    set x $x0
    foreach group $band {
        set width [group_width $group]
        if {[lindex $group 3] eq "right"} {
            set x [expr {$xend - 2.0 - $width}]
        }
        if {$group eq "caps"} {
            set cap_y [expr {$ring_bottom + 1.0}]
            foreach terminal [place_caps $x $cap_y $bar_y] {
                dict lappend extent [lindex $terminal 0] [lindex $terminal 1]
            }
            set top [expr {max($top, $cap_y + 16.1)}]
        } else {
            lassign [place_group $group $x $ring_bottom] ring_top terminals
            set top [expr {max($top, $ring_top)}]
            foreach terminal $terminals {
                lassign $terminal net side stub_x stub_y
                if {$side eq "below"} {
                    stub $stub_x $stub_y [dict get $bar_y $net]
                    dict lappend extent $net $stub_x
                } else {
                    lappend upward $terminal
                }
            }
        }
        set x [expr {$x + $width + $group_gap}]
    }
    foreach net $below {
        set xs [dict get $extent $net]
        bar $net [dict get $bar_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    lappend regions [list $ring_bottom $top]

    set bar_y [dict create]
    set extent [dict create]
    set level [expr {$top + 0.5}]
    foreach net $above {
        dict set bar_y $net $level
        set level [expr {$level + $pitch}]
    }
    foreach terminal $upward {
        lassign $terminal net side stub_x stub_y
        stub $stub_x $stub_y [dict get $bar_y $net]
        dict lappend extent $net $stub_x
    }
    foreach net $above {
        set xs [dict get $extent $net]
        bar $net [dict get $bar_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    set y [expr {$level + 0.3}]
}

# CELL

proc layout::lapis_ota {} {
    namespace upvar ::layout::ota y y x0 x0 xend xend riser riser bars bars regions regions riser_pitch riser_pitch

    set ports {vdd vss inp inn outp outn ib vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0}
    set left {ib vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0}
    set right {inp inn outp outn}
    set bands [layout::ota::bands]

    # RISER COLUMNS
    set count [dict create]
    set width 0
    foreach band $bands {
        set width [expr {max($width, [layout::ota::band_width $band])}]
        foreach side [layout::ota::band_nets $band] {
            foreach net $side {
                dict incr count $net
            }
        }
    }
    set order [concat $left vss vdd]
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1} {
            layout::ota::addunique order $net
        }
    }
    set riser [dict create]
    set column 0
    foreach net $order {
        dict set riser $net [expr {1.0 + $column * $riser_pitch}]
        incr column
    }
    set x0 [expr {1.0 + $column * $riser_pitch + 1.0}]
    set xend [expr {$x0 + $width + 2.0}]

    # BANDS
    # A cell left on disk by an earlier run must not be read back
    cellname create lapis_ota
    load lapis_ota
    set y 2.5
    set bars [dict create]
    set regions {}
    foreach band $bands {
        layout::ota::place_band $band
    }
    set ytop [expr {$y + 0.5}]

    # SUPPLY STRAPS
    rect metal3 0 0 $xend 2.0
    rect metal3 0 $ytop $xend [expr {$ytop + 2.0}]
    layout::ota::pin vss 2 metal3 0 0 2.0 2.0
    layout::ota::pin vdd 1 metal3 0 $ytop 2.0 [expr {$ytop + 2.0}]

    # OUTER GUARD RING
    layout::ota::guard $xend [expr {$ytop + 2.0}]

    # LEFT PINS
    set slots {}
    foreach region $regions {
        lassign $region low high
        for {set slot_y [expr {$low + 0.6}]} {$slot_y < $high - 0.6} {set slot_y [expr {$slot_y + 1.2}]} {
            lappend slots $slot_y
        }
    }
    set reach [dict create]
    foreach net $left slot [lrange $slots 0 [expr {[llength $left] - 1}]] {
        set riser_x [dict get $riser $net]
        rect metal2 0 [expr {$slot - 0.17}] [expr {$riser_x + 0.25}] [expr {$slot + 0.17}]
        layout::ota::via2 $riser_x $slot
        dict set reach $net $slot
        layout::ota::pin $net [expr {[lsearch $ports $net] + 1}] metal2 0 [expr {$slot - 0.17}] 0.5 [expr {$slot + 0.17}]
    }

    # RISERS
    dict for {net riser_x} $riser {
        set levels {}
        foreach bar [dict get $bars $net] {
            lappend levels [lindex $bar 0]
            layout::ota::via2 $riser_x [lindex $bar 0]
        }
        if {[dict exists $reach $net]} {
            lappend levels [dict get $reach $net]
        }
        set low [expr {[tcl::mathfunc::min {*}$levels] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
        if {$net eq "vss"} {
            set low 1.0
        }
        if {$net eq "vdd"} {
            set high [expr {$ytop + 1.0}]
        }
        rect metal3 [expr {$riser_x - 0.17}] $low [expr {$riser_x + 0.17}] $high
    }

    # PROBED INNER NETS
    # Stability benches probe these by name in the extracted netlist, and Magic
    # names an unlabelled net after its coordinates.
    foreach net {ts fa fb cmc vbn} {
        if {![dict exists $bars $net]} {
            error "inner net $net has no wire to label"
        }
        lassign [lindex [dict get $bars $net] 0] level bar_start bar_end
        box values [layout::um $bar_start] [layout::um [expr {$level - 0.17}]] \
            [layout::um [expr {$bar_start + 0.34}]] [layout::um [expr {$level + 0.17}]]
        label $net c metal2
    }

    # RIGHT PINS
    foreach net $right {
        set best {}
        foreach bar [dict get $bars $net] {
            if {$best eq "" || [lindex $bar 0] > [lindex $best 0]} {
                set best $bar
            }
        }
        lassign $best level bar_start bar_end
        rect metal2 $bar_end [expr {$level - 0.17}] $xend [expr {$level + 0.17}]
        layout::ota::pin $net [expr {[lsearch $ports $net] + 1}] metal2 [expr {$xend - 0.5}] [expr {$level - 0.17}] $xend [expr {$level + 0.17}]
    }

    foreach cell [concat lapis_ota [cellname list children lapis_ota]] {
        writeall force $cell
    }
}
