namespace eval layout::switch_bank {
    namespace path ::layout
    # Gates from the top of the column down, p half above the centre line
    # and n half drawn as its mirror image. Each row: instance, net on the
    # source/drain strip away from the centre line, net on the strip toward
    # it, nfet gate, pfet gate, and where each strip's track goes.
    variable gates {
        {xs1p  inp  k1lp p2    p2b    through right}
        {xs2p  vcmo k1lp p1    p1b    bus     none}
        {xs5p  outp k5lp p1    p1b    bus     right}
        {xs6p  vcmo k5lp p2    p2b    bus     none}
        {xs3p  vcmi rap  p1    p1b    bus     right}
        {xs4p  gan  rap  p2    p2b    through none}
        {xsc2  gan  vcmi cal   calb   none    bus}
        {xs7p  v1p  k4lp p2    p2b    bus     right}
        {xs8p  vcmo k4lp p1    p1b    bus     none}
        {xs9p  outp k6lp p2    p2b    bus     right}
        {xs10p vcmo k6lp p1    p1b    bus     none}
        {xs11p vcmi rbp  p1    p1b    bus     right}
        {xs12p gbn  rbp  p2    p2b    through none}
        {xsc4  gbn  vcmi cal   calb   none    bus}
        {xsoa  v1p  v1n  osh_a osh_ab through through}
        {xsob  outn outp osh_b osh_bb through through}
        {xsc3  gbp  vcmi cal   calb   none    bus}
        {xs12n gbp  rbn  p2    p2b    through none}
        {xs11n vcmi rbn  p1    p1b    bus     right}
        {xs10n vcmo k6ln p1    p1b    bus     none}
        {xs9n  outn k6ln p2    p2b    bus     right}
        {xs8n  vcmo k4ln p1    p1b    bus     none}
        {xs7n  v1n  k4ln p2    p2b    bus     right}
        {xsc1  gap  vcmi cal   calb   none    bus}
        {xs4n  gap  ran  p2    p2b    through none}
        {xs3n  vcmi ran  p1    p1b    bus     right}
        {xs6n  vcmo k5ln p2    p2b    bus     none}
        {xs5n  outn k5ln p1    p1b    bus     right}
        {xs2n  vcmo k1ln p1    p1b    bus     none}
        {xs1n  inn  k1ln p2    p2b    through right}
    }

    # COLUMN PLAN, X IN UM
    # Control lines sit on the left, away from the capacitor array. The
    # one-shot pairs share a column, the a pair entering at the top and the
    # b pair at the bottom.
    variable control_x {
        osh_a 2.2 osh_b 2.2 osh_ab 3.0 osh_bb 3.0 cal 3.8 calb 4.6
        p1 5.4 p1b 6.2 p2 7.0 p2b 7.8
    }
    variable hop_x 9.4      ;# virtual grounds step up to metal 4 over the control lines
    variable vss_x 10.5
    variable vdd_x 11.5
    variable device_x 13.6
    variable outer_x 15.5
    variable inner_x 16.4
    variable bus_x {vcmo 17.5 vcmi 18.4 outp 19.3 outn 19.3 v1p 20.2 v1n 20.2}
    variable width 21.2

    # ROW PLAN, Y IN UM
    variable bottom_y 2.0
    variable pair_pitch 2.5   ;# pfet to nfet inside one gate
    variable same_pitch 2.6   ;# facing devices of two gates, same type
    variable margin 2.0

    variable virtual_grounds {gap gan gbp gbn rap ran rbp rbn}
    variable ports {
        vdd vss inp inn v1p v1n outp outn vcmo vcmi gap gan gbp gbn
        rap ran rbp rbn k1lp k1ln k5lp k5ln k4lp k4ln k6lp k6ln
        p1 p1b p2 p2b cal calb osh_a osh_ab osh_b osh_bb
    }
}

proc layout::switch_bank::via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::switch_bank::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc layout::switch_bank::track {net y x0 x1} {
    variable width
    variable hop_x
    variable virtual_grounds

    set half 0.2
    if {$x0 > 0.0} {
        rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        return
    }

    # Virtual grounds cross the control lines on metal 4 so that no clock
    # runs on a layer next to them.
    if {$net in $virtual_grounds} {
        rect metal3 [expr {$hop_x - $half}] [expr {$y - $half}] $x1 [expr {$y + $half}]
        via via3 $hop_x $y
        rect metal4 0.25 [expr {$y - $half}] [expr {$hop_x + $half}] [expr {$y + $half}]
        via via3 0.45 $y
        pin $net metal3 0.0 [expr {$y - $half}] 0.7 [expr {$y + $half}]
    } else {
        rect metal3 0.0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        pin $net metal3 0.0 [expr {$y - $half}] 0.7 [expr {$y + $half}]
    }
}

proc layout::bq1_switches {} {
    namespace upvar switch_bank gates gates control_x control_x \
        vss_x vss_x vdd_x vdd_x device_x xc outer_x outer_x inner_x inner_x \
        bus_x bus_x width width bottom_y bottom_y pair_pitch pair_pitch \
        same_pitch same_pitch margin margin

    if {"bq1_switches" in [cellname list allcells]} {
        cellname delete bq1_switches
    }
    cellname create bq1_switches
    load bq1_switches

    # DEVICE CELLS
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt nfet_template \
        w 0.42 l 0.35 topc 1 botc 0 viagl 100 viagr 100
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt pfet_template \
        w 0.84 l 0.35 topc 1 botc 0 viagl 100 viagr 100
    set cell(n) [instance list celldef nfet_template]
    set cell(p) [instance list celldef pfet_template]
    foreach template {nfet_template pfet_template} {
        select cell $template
        delete
    }

    # ROWS
    # Gates alternate p over n and n over p, so that facing devices of two
    # neighbouring gates are of one type.
    set count [llength $gates]
    set half [expr {$count / 2}]
    set y $bottom_y
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set lower($k) $y
        set upper($k) [expr {$y + $pair_pitch}]
        set y [expr {$upper($k) + $same_pitch}]
        set type($k,upper) [expr {$k % 2 == 0 ? "p" : "n"}]
        set type($k,lower) [expr {$k % 2 == 0 ? "n" : "p"}]
    }
    set height [expr {$upper(0) + $margin}]

    # DEVICES AND THEIR STUBS
    # Offsets are those of the generated cells turned by 270 degrees: gate
    # contact centre at -0.33 (n) and -0.56 (p), guard ring metal 1 ending at
    # -0.82 and -1.05, source and drain strips at +-0.32.
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $gates $k] name outer_net inner_net gate gate_bar outer_route inner_route
        set sign [expr {$k < $half ? 1 : -1}]
        set orientation [expr {$sign > 0 ? "270" : "270v"}]

        foreach side {upper lower} {
            set yd [set ${side}($k)]
            set kind $type($k,$side)
            box values 0 0 0 0
            getcell $cell($kind) $orientation child 0 0 parent [layout::um $xc] [layout::um $yd]
            identify ${name}_$kind

            # gate to its control line
            if {$kind eq "n"} {
                set clock_x [dict get $control_x $gate]
                set contact_x [expr {$xc - 0.33}]
                set strap_x $vss_x
                set ring_end [expr {$xc - 0.7}]
            } else {
                set clock_x [dict get $control_x $gate_bar]
                set contact_x [expr {$xc - 0.56}]
                set strap_x $vdd_x
                set ring_end [expr {$xc - 0.9}]
            }
            rect metal1 [expr {$clock_x - 0.16}] [expr {$yd - 0.13}] $contact_x [expr {$yd + 0.13}]
            switch_bank::via via1 $clock_x $yd 0.32

            # guard ring to its strap, on the side away from the partner
            set ring_y [expr {$side eq "upper" ? $yd + 0.89 : $yd - 0.89}]
            rect metal1 [expr {$strap_x - 0.16}] [expr {$ring_y - 0.13}] $ring_end [expr {$ring_y + 0.13}]
            switch_bank::via via1 $strap_x $ring_y 0.32

            # source and drain strips out to their columns
            foreach column_x [list $outer_x $inner_x] offset [list [expr {$sign * 0.32}] [expr {-$sign * 0.32}]] {
                set ys [expr {$yd + $offset}]
                rect metal1 [expr {$xc + 0.2}] [expr {$ys - 0.115}] [expr {$column_x + 0.16}] [expr {$ys + 0.115}]
                switch_bank::via via1 $column_x $ys 0.32
            }
        }

        # strip columns, joined to the next gate out where the net is shared
        set neighbour [expr {$k - $sign}]
        set shared [expr {($sign > 0 && $neighbour >= 0) || ($sign < 0 && $neighbour < $count)}]
        foreach x [list $outer_x $inner_x] net [list $outer_net $inner_net] field {1 2} \
                offset [list [expr {$sign * 0.32}] [expr {-$sign * 0.32}]] {
            set ys [list [expr {$upper($k) + $offset}] [expr {$lower($k) + $offset}]]
            if {$shared && [lindex $gates $neighbour $field] eq $net} {
                lappend ys [expr {$upper($neighbour) + $offset}] [expr {$lower($neighbour) + $offset}]
            }
            set ys [lsort -real $ys]
            rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.16}]
        }

        # tracks
        set middle [expr {($upper($k) + $lower($k)) / 2.0}]
        foreach x [list $outer_x $inner_x] net [list $outer_net $inner_net] \
                route [list $outer_route $inner_route] offset [list [expr {$sign * 0.4}] [expr {-$sign * 0.4}]] {
            if {$route eq "none"} {
                continue
            }
            set yt [expr {$middle + $offset}]
            switch_bank::via via2 $x $yt
            if {[dict exists $bus_x $net]} {
                set bx [dict get $bus_x $net]
                switch_bank::via via2 $bx $yt
                lappend taps($net) $yt
            }
            switch $route {
                right {
                    switch_bank::track $net $yt [expr {$x - 0.2}] $width
                    switch_bank::pin $net metal3 [expr {$width - 0.6}] [expr {$yt - 0.2}] $width [expr {$yt + 0.2}]
                }
                bus {
                    switch_bank::track $net $yt [expr {$x - 0.2}] [expr {$bx + 0.2}]
                }
                through {
                    switch_bank::track $net $yt 0.0 $width
                    switch_bank::pin $net metal3 [expr {$width - 0.6}] [expr {$yt - 0.2}] $width [expr {$yt + 0.2}]
                }
            }
        }
    }

    # SHARED WELLS
    for {set k 1} {$k < $count - 1} {incr k 2} {
        rect nwell [expr {$xc - 1.34}] $upper([expr {$k + 1}]) [expr {$xc + 1.34}] $lower($k)
    }

    # COMMON-MODE PINS ON THE CENTRE LINE
    set centre [expr {($lower([expr {$half - 1}]) + $upper($half)) / 2.0}]
    foreach net {vcmo vcmi} offset {0.45 -0.45} {
        set yt [expr {$centre + $offset}]
        set bx [dict get $bus_x $net]
        switch_bank::track $net $yt 0.0 [expr {$bx + 0.2}]
        switch_bank::via via2 $bx $yt
        lappend taps($net) $yt
    }

    # BUSES
    foreach net [array names taps] {
        set x [dict get $bus_x $net]
        set ys [lsort -real $taps($net)]
        rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }

    # CONTROL LINES
    foreach net {p1 p1b p2 p2b cal calb} {
        set x [dict get $control_x $net]
        rect metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $height
        switch_bank::pin $net metal2 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }
    foreach net {osh_a osh_ab} end [list $lower([expr {$half - 1}]) $upper([expr {$half - 1}])] {
        set x [dict get $control_x $net]
        rect metal2 [expr {$x - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.2}] $height
        switch_bank::pin $net metal2 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }
    foreach net {osh_b osh_bb} end [list $upper($half) $lower($half)] {
        set x [dict get $control_x $net]
        rect metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$end + 0.2}]
        switch_bank::pin $net metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
    }

    # SUPPLY STRAPS
    foreach net {vss vdd} x [list $vss_x $vdd_x] {
        rect metal2 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] $height
        switch_bank::pin $net metal2 [expr {$x - 0.3}] [expr {$height - 0.5}] [expr {$x + 0.3}] $height
    }

    select clear
    writeall force bq1_switches $cell(n) $cell(p)
}
