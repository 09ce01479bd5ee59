source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# The filter runs with mid-scale trims while reset is held for three time
# constants of the slowest pole (about 50 samples each), then calibrates and
# runs again from cleared integrators for 4.6 time constants, within 1% of its
# settled offset.
# With the argument cold, reset is released at the first clock edge after a DC
# start with the clock stopped, where the CMFB has held no charge and the OTA
# outputs sit at the rail. That record is too short for the output offset and
# reads the residuals and decisions only.
set cold [expr {[lindex $argv 0] eq "cold"}]
if {$cold} {
    set release 0
    set stop [expr {$release + 60 + 40}]
} else {
    set release 150
    set stop [expr {$release + 60 + 232}]
}
set average 20           ;# cycles averaged for each offset
set vdd [bench::vdd]

set otas {ota1 xbq1.ga ota2 xbq1.gb ota3 xbq2.ga ota4 xbq2.gb}
set saves {v(outp) v(outn) v(cal_done) v(xdut.q) v(xdut.strobe) v(xdut.o1p) v(xdut.o1n) v(xdut.midp) v(xdut.midn) v(xdut.o3p) v(xdut.o3n)}
foreach {ota node} $otas {
    lappend saves "v(xdut.${node}p)" "v(xdut.${node}n)"
}
set deck [bench::top_deck cal "0.9" "0.9" $release $stop $saves]
lassign [bench::ngspice $deck] log cpu wall
set rows [measure::read_table [file join [bench::env DIR] cal.txt] [expr {2 * [llength $saves]}]]
set times [measure::column $rows 0]
proc wave {index} {
    measure::column $::rows [expr {2 * $index + 1}]
}
proc difference {a b} {
    lmap p [wave $a] n [wave $b] {expr {$p - $n}}
}
puts "CPU $cpu s for $stop cycles"

# OFFSETS
# Output offsets are magnitudes, taken before any worst pick.
set out [difference 0 1]
set raw 0.0
if {!$cold} {
    set raw [measure::mean [measure::sample $times $out [bench::sample_times [expr {$release - $average}] [expr {$release - 1}]]]]
}
set trimmed [measure::mean [measure::sample $times $out [bench::sample_times [expr {$stop - $average}] [expr {$stop - 1}]]]]

# Residual input offset of each OTA, settled, at the end of phase 2.
set ends {}
for {set n [expr {$stop - $average}]} {$n < $stop} {incr n} {
    lappend ends [expr {[bench::edge_time $n] - 1e-6}]
}
set residuals {}
set index 11
foreach {ota node} $otas {
    set value [measure::mean [measure::sample $times [difference $index [expr {$index + 1}]] $ends]]
    lappend residuals [expr {1000.0 * $value}]
    puts "$ota residual [format %.4f [expr {1000.0 * $value}]] mV"
    incr index 2
}

# OTA outputs at the first clock edge, which the safe all-zero start must hold near zero.
set first {}
foreach {p n} {5 6 7 8 9 10 0 1} {
    lappend first [expr {1000.0 * [lindex [measure::sample $times [difference $p $n] [list [bench::edge_time 0]]] 0]}]
}

# CYCLES TO CAL_DONE
set released [expr {[bench::edge_time $release] + 10e-6}]
set done_time ""
foreach t $times v [wave 2] {
    if {$t > $released && $v > 0.5 * $vdd} {
        set done_time $t
        break
    }
}
if {$done_time eq ""} {
    set cycles [expr {$stop - $release}]
    puts "cal_done never rose"
} else {
    set cycles [expr {int(floor(($done_time - [bench::edge_time [expr {$release + 1}]]) / $bench::period)) + 1}]
}

# LATCH DECISIONS
# The sequencer reads the latch at the rising edge where the strobe falls. A
# decision whose output lay between 10% and 90% of vdd there is undecided, and a
# missing decision counts as one too.
set strobe [wave 4]
set q [wave 3]
set decisions 0
set undecided 0
set high 0
for {set i 1} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t <= $released} {
        continue
    }
    if {[lindex $strobe [expr {$i - 1}]] > 0.5 * $vdd && [lindex $strobe $i] <= 0.5 * $vdd} {
        set edge [expr {$bench::clock_delay + round(($t - $bench::clock_delay) / $bench::period) * $bench::period}]
        set level [lindex [measure::sample $times $q [list $edge]] 0]
        incr decisions
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            incr undecided
        }
    }
}
puts "latch decisions $decisions of 20"
incr undecided [expr {abs(20 - $decisions)}]

# FIGURES
if {!$cold} {
    bench::figure offset_raw_mv [expr {abs(1000.0 * $raw)}]
    bench::figure offset_mv [expr {abs(1000.0 * $trimmed)}]
}
bench::figure ota_residual_mv [measure::worst max $residuals -magnitude]
bench::figure cal_cycles $cycles %d
bench::figure undecided $undecided %d
bench::figure first_edge_out_mv [measure::worst max $first -magnitude] %.3f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
