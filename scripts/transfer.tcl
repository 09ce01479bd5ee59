# Needs scripts/bench.tcl sourced first, for the deck includes and the runner.

namespace eval transfer {
    variable levels1 {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6}    ;# first biquad's input, full scale
    variable levels2 {-0.45 -0.3 -0.15 0.0 0.15 0.3 0.45} ;# second's, the first's output at full scale
    variable lead 40         ;# cycles before the first level, shorts closed, for the bias and the CMFB to settle
    variable release 2       ;# cycles of each level with the shorts closed
    variable hold 60         ;# cycles of each level in all
    variable opening 3       ;# cycles from the release to the window
    variable degree 3
}

# DECK
# Both biquads side by side, each alone, fed by lapis_bias and clocked by
# lapis_clkgen at the corner, trims at mid-scale. The first takes its levels
# through 10 kOhm a side and drives the second biquad's input capacitors, as in
# the filter. The second is driven from a low impedance, as by the first
# biquad's OTA, and drives the ADC's 2 pF a side. Every level starts from
# cleared integrators: the input and output shorts close for two cycles while
# the level is set, and open 10 us into the third. The part of each step that
# the fit leaves unsettled then scales with the level, so the polynomial takes
# it up in its linear term and not in its bends.
proc transfer::deck {path} {
    variable levels1
    variable levels2
    variable lead
    variable release
    variable hold
    set period $bench::period
    set delay $bench::clock_delay
    set short "0 {vdd}"
    set open "0 0"
    set waves [lrepeat 4 ""]
    foreach level1 $levels1 level2 $levels2 step [lsearch -all $levels1 *] {
        set closed [expr {[bench::edge_time [expr {$lead + $step * $hold}]] + 10e-6}]
        set opened [expr {[bench::edge_time [expr {$lead + $step * $hold + $release}]] + 10e-6}]
        if {$step > 0} {
            append short " $closed 0 [expr {$closed + 5e-9}] {vdd}"
            append open " $closed {vdd} [expr {$closed + 5e-9}] 0"
        }
        append short " $opened {vdd} [expr {$opened + 5e-9}] 0"
        append open " $opened 0 [expr {$opened + 5e-9}] {vdd}"
        set index 0
        foreach level [list $level1 $level2] {
            foreach sign {1 -1} {
                set value [expr {0.9 + $sign * $level / 2.0}]
                set wave [lindex $waves $index]
                if {$step == 0} {
                    append wave "0 $value"
                } else {
                    append wave " [expr {$closed + 1e-6}] [lindex $wave end] [expr {$closed + 2e-6}] $value"
                }
                lset waves $index $wave
                incr index
            }
        }
    }
    set stop [expr {$lead + [llength $levels1] * $hold + 1}]
    set table [file rootname $path].txt
    set channel [open $path w]
    puts $channel "* lapis_bq1 and lapis_bq2 static transfer, one restart a level
.include [bench::env HEADER]
.include [bench::env NETLIST]
.include [bench::local_copy cells/lapis_bq2.spice]

* SUPPLY, BIAS AND CLOCKS
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} $delay 5n 5n [expr {$period / 2.0 - 5e-9}] $period)
rclock clock_source clk 1k
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
xclock vdd 0 clk vdd c1 c1b c2 c2b p1 p1b p2 p2b lapis_clkgen

* SHORTS, CLOSED FOR THE FIRST CYCLES OF EVERY LEVEL
vshort short_source 0 pwl($short)
rshort short_source short 1k
vopen open_source 0 pwl($open)
ropen open_source open 1k

* LEVELS
vinp1 source_p1 0 pwl([lindex $waves 0])
vinn1 source_n1 0 pwl([lindex $waves 1])
rinp1 source_p1 inp1 10k
rinn1 source_n1 inn1 10k
vinp2 source_p2 0 pwl([lindex $waves 2])
vinn2 source_n2 0 pwl([lindex $waves 3])
rinp2 source_p2 inp2 100
rinn2 source_n2 inn2 100

* LOADS
xloadp outp1 vcmo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=22 mult=22
xloadn outn1 vcmo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=22 mult=22
cloadp outp2 0 2p
cloadn outn2 0 2p

xbq1 vdd 0 inp1 inn1 outp1 outn1 v1p1 v1n1 vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib1 ib2
+ 0 0 0 0 0 0 0 0 0 0 short open short open short open lapis_bq1
xbq2 vdd 0 inp2 inn2 outp2 outn2 v1p2 v1n2 vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib3 ib4
+ 0 0 0 0 0 0 0 0 0 0 short open short open short open lapis_bq2

[bench::solver_options]
.control
set num_threads=1
save v(outp1) v(outn1) v(outp2) v(outn2)
tran 100n [bench::edge_time $stop] 0 5u
rusage time
wrdata $table v(outp1) v(outn1) v(outp2) v(outn2)
.endc
.end"
    close $channel
    return [list $table $stop]
}

# LEVELS
# The settled output of each level, read by the restart fit on the section's
# own pole pair from the end of phase 1 of the cycles after the release. The
# first-order pole terms are left out: with the window shorter than two time
# constants they trade the level against the ringing.
proc transfer::settled {times outputs pole} {
    variable levels1
    variable lead
    variable release
    variable hold
    variable opening
    set settled {}
    for {set step 0} {$step < [llength $levels1]} {incr step} {
        set first [expr {$lead + $step * $hold + $release + $opening}]
        set last [expr {$lead + ($step + 1) * $hold - 1}]
        set samples [measure::sample $times $outputs [bench::sample_times $first $last]]
        lappend settled [dict get [measure::restart_fit $samples -poles [list $pole] -pole_error 0] level]
    }
    return $settled
}

# Least-squares polynomial y = c0 + c1 x + ... of a degree, coefficients from c0.
proc transfer::polynomial {xs ys degree} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < $degree + 2} {
        error "a polynomial of degree $degree needs [expr {$degree + 2}] or more points"
    }
    set columns {}
    for {set k 0} {$k <= $degree} {incr k} {
        lappend columns [lmap x $xs {expr {double($x) ** $k}}]
    }
    measure::least_squares $columns $ys
}

# The static transfer referred to the section's input, x + a2 x^2 + a3 x^3 + ...,
# from a polynomial c0 + c1 x + ...: a_k = c_k / c1. Returns {a2 a3 a4 a5},
# zeros above the polynomial's degree.
proc transfer::input_referred {coefficients} {
    set gain [lindex $coefficients 1]
    if {$gain == 0.0} {
        error "the section has no gain"
    }
    set terms {}
    for {set k 2} {$k <= 5} {incr k} {
        lappend terms [expr {$k < [llength $coefficients] ? [lindex $coefficients $k] / $gain : 0.0}]
    }
    return $terms
}

# Both sections at the bench's corner: {coefficients1 coefficients2 cpu} with
# each section's polynomial of its settled levels.
proc transfer::measure_sections {work poles} {
    variable levels1
    variable levels2
    variable degree
    set deck [file join $work transfer.sp]
    lassign [deck $deck] table stop
    lassign [bench::ngspice $deck] log analysis wall text cpu
    set rows [measure::read_table $table 8]
    set times [measure::column $rows 0]
    set results {}
    foreach levels [list $levels1 $levels2] p {1 5} pole $poles {
        set out [lmap a [measure::column $rows $p] b [measure::column $rows [expr {$p + 2}]] {expr {$a - $b}}]
        set ys [settled $times $out $pole]
        lappend results [polynomial $levels $ys $degree] $ys
    }
    lappend results $cpu $stop
}
