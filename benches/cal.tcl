source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# One run a mismatch sample. It starts cold: a DC start with the clock stopped,
# where the CMFB has held no charge and the OTA outputs sit at the rail, and
# reset released at the first clock edge. Calibration ends in cycle 60 and
# clears the integrators. The trimmed offset is read 130 cycles later, 2.6 time
# constants of the slowest pole, where it lies within 7.4% of its settled value
# (0.15 mV at 2 mV). Reset is then asserted again, the filter runs on with every
# trim at mid-scale, and the raw offset is read after another 130 cycles, within
# 7.4% of the step from the trimmed to the raw offset (0.3 mV at 4 mV).
# The argument full waits 232 cycles for each, 4.6 time constants, for a check
# of the short record.
set release 0
set wait [expr {"full" in $argv ? 232 : 130}]
set trimmed_end [expr {$release + 60 + $wait + 20}]
set stop [expr {$trimmed_end + $wait + 20}]
set average 20           ;# cycles averaged for each offset
set vdd [bench::vdd]

set otas {ota1 xbq1.ga ota2 xbq1.gb ota3 xbq2.ga ota4 xbq2.gb}
set saves {v(outp) v(outn) v(cal_done) v(xdut.q) v(xdut.strobe) v(xdut.o1p) v(xdut.o1n) v(xdut.midp) v(xdut.midn) v(xdut.o3p) v(xdut.o3n)}
foreach {ota node} $otas {
    lappend saves "v(xdut.${node}p)" "v(xdut.${node}n)"
}
lappend saves v(xdut.cmpp) v(xdut.cmpn)
set deck [bench::top_deck cal "0.9" "0.9" [list $release $trimmed_end] $stop $saves]
lassign [bench::ngspice $deck] log analysis wall text cpu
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
proc window_mean {values last} {
    set instants [bench::sample_times [expr {$last - $::average}] [expr {$last - 1}]]
    measure::mean [measure::sample $::times $values $instants]
}
set out [difference 0 1]
set trimmed [window_mean $out $trimmed_end]
set raw [window_mean $out $stop]

# Residual input offset of each OTA, settled, at the end of phase 2, after
# calibration and again at mid-scale trims.
proc phase_ends {last} {
    set ends {}
    for {set n [expr {$last - $::average}]} {$n < $last} {incr n} {
        lappend ends [expr {[bench::edge_time $n] - 1e-6}]
    }
    return $ends
}
set residuals {}
set index 11
foreach {ota node} $otas {
    set input [difference $index [expr {$index + 1}]]
    set value [measure::mean [measure::sample $times $input [phase_ends $trimmed_end]]]
    set before [measure::mean [measure::sample $times $input [phase_ends $stop]]]
    lappend residuals [expr {1000.0 * $value}]
    puts "$ota residual [format %.4f [expr {1000.0 * $value}]] mV, at mid-scale trims [format %.4f [expr {1000.0 * $before}]] mV"
    incr index 2
}

# OTA outputs at the first clock edge, which the safe all-zero start must hold near zero.
set first {}
foreach {p n} {5 6 7 8 9 10 0 1} {
    lappend first [expr {1000.0 * [lindex [measure::sample $times [difference $p $n] [list [bench::edge_time 0]]] 0]}]
}

# CYCLES TO CAL_DONE
set released [expr {[bench::edge_time $release] + 10e-6}]
set reasserted [expr {[bench::edge_time $trimmed_end] + 10e-6}]
set done_time ""
foreach t $times v [wave 2] {
    if {$t > $released && $v > 0.5 * $vdd} {
        set done_time $t
        break
    }
}
if {$done_time eq ""} {
    set cycles [expr {$trimmed_end - $release}]
    puts "cal_done never rose"
} else {
    set cycles [expr {int(floor(($done_time - [bench::edge_time [expr {$release + 1}]]) / $bench::period)) + 1}]
}

# LATCH DECISIONS
# The sequencer reads the latch at the rising edge where the strobe falls. A
# decision whose output lay between 10% and 90% of vdd there is undecided, and a
# missing decision counts as one too. The latch input just before the strobe is
# the residual that the open-loop OTA integrated in its trial.
set strobe [wave 4]
set q [wave 3]
set latch_input [difference 19 20]
set decisions 0
set undecided 0
set trace {}
for {set i 1} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t <= $released || $t >= $reasserted} {
        continue
    }
    if {[lindex $strobe [expr {$i - 1}]] > 0.5 * $vdd && [lindex $strobe $i] <= 0.5 * $vdd} {
        set edge [expr {$bench::clock_delay + round(($t - $bench::clock_delay) / $bench::period) * $bench::period}]
        set level [lindex [measure::sample $times $q [list $edge]] 0]
        set integrated [lindex [measure::sample $times $latch_input [list [expr {$edge - $bench::period / 2.0 - 0.1e-6}]]] 0]
        lappend trace [format "%d:%+.1f" [expr {$level > 0.5 * $vdd}] [expr {1000.0 * $integrated}]]
        incr decisions
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            incr undecided
        }
    }
}
puts "latch decisions $decisions of 20 (decision:latch input in mV): $trace"
incr undecided [expr {abs(20 - $decisions)}]

# FIGURES
bench::figure offset_raw_mv [expr {abs(1000.0 * $raw)}]
bench::figure offset_mv [expr {abs(1000.0 * $trimmed)}]
bench::figure ota_residual_mv [measure::worst max $residuals -magnitude]
bench::figure cal_cycles $cycles %d
bench::figure undecided $undecided %d
bench::figure first_edge_out_mv [measure::worst max $first -magnitude] %.3f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
