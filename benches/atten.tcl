source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# Reset is released in cycle 4 and cal_done rises 60 cycles later. The filter
# then restarts from cleared integrators with the tone present, so the window
# opens 300 samples later, six time constants of the slowest pole. On the ideal
# response this record reads 80 dB within 0.15 dB (tests/measure.test).
set level 0.1            ;# differential DC level, V
set amplitude 0.4        ;# differential 1 kHz peak, V
set tone 1000.0
set release 4
set window_start [expr {$release + 60 + 300}]
set window_cycles 100    ;# five tone periods
set stop [expr {$window_start + $window_cycles + 1}]

set fs [expr {1.0 / $bench::period}]
set results {}
foreach sign {+1 -1} name {plus minus} {
    set dc [expr {$sign * $level / 2.0}]
    set half [expr {$amplitude / 2.0}]
    set deck [bench::top_deck atten_$name \
        "sin([expr {0.9 + $dc}] $half $tone)" "sin([expr {0.9 - $dc}] -$half $tone)" \
        $release $stop "v(outp) v(outn) v(cal_done)"]
    lassign [bench::ngspice $deck] log cpu wall
    set rows [measure::read_table [file join [bench::env DIR] atten_$name.txt] 6]
    set times [measure::column $rows 0]
    set diff [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]

    set done [measure::sample $times [measure::column $rows 5] [bench::sample_times [expr {$window_start - 1}] $window_start]]
    if {[lindex $done 0] < 0.5 * [bench::vdd]} {
        error "cal_done is low at the start of the window in the $name run, so the filter never ran"
    }
    set samples [measure::sample $times $diff [bench::sample_times $window_start [expr {$stop - 1}]]]
    set samples [lrange $samples end-[expr {$window_cycles - 1}] end]
    lassign [measure::tone $samples $fs $tone] out_amplitude
    lappend results [list [measure::mean $samples] $out_amplitude]
    puts "run $name: mean [format %.6f [lindex $results end 0]] V, 1 kHz [format %.3e $out_amplitude] V, CPU $cpu s for $stop cycles"
    set cpu_per_cycle [expr {$cpu / $stop}]
}

# FIGURES
# DC gain from the difference of the two levels cancels the output offset.
lassign $results plus minus
set dc_gain [expr {([lindex $plus 0] - [lindex $minus 0]) / (2.0 * $level)}]
set tone_gain [expr {([lindex $plus 1] + [lindex $minus 1]) / 2.0 / $amplitude}]
bench::figure dc_gain_db [measure::db [expr {abs($dc_gain)}]]
bench::figure atten_1k_db [expr {[measure::db [expr {abs($dc_gain)}]] - [measure::db $tone_gain]}] %.2f
bench::figure cpu_s_per_cycle $cpu_per_cycle %.3f
