source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# One run a mismatch sample. It starts cold: a DC start with the clock stopped,
# where the CMFB has held no charge and the OTA outputs sit at the rail, and
# reset released at the first clock edge. Calibration ends in cycle 60 and
# clears the integrators, and the filter restarts with every trim found. The
# restart fit reads the trimmed offset and each OTA's residual from 48 samples
# that open 2 samples after the restart. Reset is then asserted again, the
# filter runs on from where it was with every trim at mid-scale, and the fit
# reads the raw offset from 48 samples that open 6 cycles later, after the
# reset synchroniser has passed the trims. The fit leaves out the first-order
# pole terms, which on 48 samples trade the level against the ringing of the
# slower pole. With the poles 1% away from those of the capacitor units it then
# reads an offset under 4 mV of ringing within 25 uV (tests/restart_fit.test). The argument full waits 232 cycles after the
# restart before reset and 232 more after it, and also reads both offsets and
# the residuals as the mean of the last 20 cycles before each, as a check of
# the short record.
set release 0
set latest [expr {$release + 64}]    ;# last cycle in which the filter may restart
set opening 2
set window_cycles 48
set raw_opening 6
set full [expr {"full" in $argv}]
set full_wait 232
set average 20           ;# cycles averaged for each settled offset of the full record
set reassert [expr {$latest + ($full ? $full_wait + $average : $opening + $window_cycles)}]
set stop [expr {$reassert + ($full ? $full_wait + $average : $raw_opening + $window_cycles) + 1}]
set vdd [bench::vdd]
set poles [bench::restart_poles]

set otas {ota1 xbq1.ga ota2 xbq1.gb ota3 xbq2.ga ota4 xbq2.gb}
set saves {v(outp) v(outn) v(cal_done) v(xdut.q) v(xdut.strobe) v(xdut.o1p) v(xdut.o1n) v(xdut.midp) v(xdut.midn) v(xdut.o3p) v(xdut.o3n)}
foreach {ota node} $otas {
    lappend saves "v(xdut.${node}p)" "v(xdut.${node}n)"
}
lappend saves v(xdut.cmpp) v(xdut.cmpn)
set deck [bench::top_deck cal "0.9" "0.9" [list $release $reassert] $stop $saves]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] cal.txt] [expr {2 * [llength $saves]}]]
set times [measure::column $rows 0]
proc wave {index} {
    measure::column $::rows [expr {2 * $index + 1}]
}
proc difference {a b} {
    lmap p [wave $a] n [wave $b] {expr {$p - $n}}
}
set first [bench::running_cycle $times [wave 2] $release $latest]
set trimmed_start [expr {$first + $opening}]
set raw_start [expr {$reassert + $raw_opening}]
if {$trimmed_start + $window_cycles > $reassert} {
    error "the trimmed window from cycle $trimmed_start runs past the reset in cycle $reassert"
}
puts "filter running from cycle $first, reset asserted again in cycle $reassert, CPU $cpu s for $stop cycles"

# OFFSETS
# The output is read at the end of phase 1 and each OTA's input at the end of
# phase 2. Output offsets are magnitudes, taken before any worst pick.
proc phase_ends {first last} {
    lmap t [bench::sample_times $first $last] {expr {$t + 25e-6}}
}
proc fitted_level {values instants} {
    dict get [measure::restart_fit [measure::sample $::times $values $instants] -poles $::poles -pole_error 0] level
}
proc settled_level {values instants} {
    measure::mean [measure::sample $::times $values [lrange $instants end-[expr {$::average - 1}] end]]
}
set out [difference 0 1]
set trimmed_instants [bench::sample_times $trimmed_start [expr {$trimmed_start + $window_cycles - 1}]]
set raw_instants [bench::sample_times $raw_start [expr {$raw_start + $window_cycles - 1}]]
set trimmed [fitted_level $out $trimmed_instants]
set raw [fitted_level $out $raw_instants]
if {$full} {
    set trimmed_settled [settled_level $out [bench::sample_times [expr {$reassert - $average}] [expr {$reassert - 1}]]]
    set raw_settled [settled_level $out [bench::sample_times [expr {$stop - 1 - $average}] [expr {$stop - 2}]]]
}

# Residual input offset of each OTA after calibration, and at mid-scale trims.
set residuals {}
set residuals_settled {}
set index 11
foreach {ota node} $otas {
    set input [difference $index [expr {$index + 1}]]
    set value [fitted_level $input [phase_ends $trimmed_start [expr {$trimmed_start + $window_cycles - 1}]]]
    set before [fitted_level $input [phase_ends $raw_start [expr {$raw_start + $window_cycles - 1}]]]
    lappend residuals [expr {1000.0 * $value}]
    set line "$ota residual [format %.4f [expr {1000.0 * $value}]] mV, at mid-scale trims [format %.4f [expr {1000.0 * $before}]] mV"
    if {$full} {
        set settled [settled_level $input [phase_ends [expr {$reassert - $average}] [expr {$reassert - 1}]]]
        lappend residuals_settled [expr {1000.0 * $settled}]
        append line ", settled [format %.4f [expr {1000.0 * $settled}]] mV"
    }
    puts $line
    incr index 2
}

# OTA outputs at the first clock edge, which the safe all-zero start must hold near zero.
set first_edge {}
foreach {p n} {5 6 7 8 9 10 0 1} {
    lappend first_edge [expr {1000.0 * [lindex [measure::sample $times [difference $p $n] [list [bench::edge_time 0]]] 0]}]
}

# CYCLES TO CAL_DONE
set released [expr {[bench::edge_time $release] + 10e-6}]
set reasserted [expr {[bench::edge_time $reassert] + 10e-6}]
set done_time ""
foreach t $times v [wave 2] {
    if {$t > $released && $v > 0.5 * $vdd} {
        set done_time $t
        break
    }
}
if {$done_time eq ""} {
    set cycles [expr {$reassert - $release}]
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
bench::figure first_edge_out_mv [measure::worst max $first_edge -magnitude] %.3f
if {$full} {
    bench::figure settled_offset_raw_mv [expr {abs(1000.0 * $raw_settled)}]
    bench::figure settled_offset_mv [expr {abs(1000.0 * $trimmed_settled)}]
    bench::figure settled_ota_residual_mv [measure::worst max $residuals_settled -magnitude]
}
bench::figure cpu_s [expr {$cpu}] %.1f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
