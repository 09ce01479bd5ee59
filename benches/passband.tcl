source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# As the attenuation bench, with a 100 Hz tone read by the restart fit from 300
# samples, one and a half tone periods, that open 16 samples after the filter
# restarts. 100 Hz lies between the angles of the two pole pairs, and over one
# period the fit's first-order pole terms trade with the tone (0.014 dB off the
# settled gain on the record of `make records`, tree of 469fb5c). Over this
# window, with the poles 1% away and 5 uV of noise, the fit reads the gain
# within 0.002 dB (tests/restart_fit.test). The argument full runs on until 300
# samples after the restart and also reads two whole tone periods from there
# with a Hann window, as a check of the short record. The DC reference comes
# from one level, so the output offset enters it: 4 mV at 0.25 V is 0.14 dB at
# most.
set level 0.25
set amplitude 0.3
set tone 100.0
set release 4
set opening 16
set window_cycles 300
set latest [expr {$release + 64}]    ;# last cycle in which the filter may restart
set full [expr {"full" in $argv}]
set full_opening 300
set full_cycles 400
set stop [expr {$latest + ($full ? $full_opening + $full_cycles : $opening + $window_cycles) + 1}]

set fs [expr {1.0 / $bench::period}]
set deck [bench::top_deck passband "sin([expr {0.9 + $level / 2.0}] [expr {$amplitude / 2.0}] $tone)" \
    "sin([expr {0.9 - $level / 2.0}] -[expr {$amplitude / 2.0}] $tone)" $release $stop "v(outp) v(outn) v(cal_done)"]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] passband.txt] 6]
set times [measure::column $rows 0]
set diff [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]
set first [bench::running_cycle $times [measure::column $rows 5] $release $latest]
set window_start [expr {$first + $opening}]
set samples [measure::sample $times $diff [bench::sample_times $window_start [expr {$window_start + $window_cycles - 1}]]]
set fit [measure::restart_fit $samples -poles [bench::restart_poles] -tones $tone -fs $fs]
set mean [dict get $fit level]
set out_amplitude [lindex [measure::fitted_tone $fit $tone] 0]
puts "filter running from cycle $first, mean [format %.6f $mean] V, 100 Hz [format %.6f $out_amplitude] V, CPU $cpu s for $stop cycles"

# FIGURES
proc gain {mean out_amplitude} {
    expr {[measure::db [expr {$out_amplitude / $::amplitude}]] - [measure::db [expr {abs($mean / $::level)}]]}
}
bench::figure gain_100_db [gain $mean $out_amplitude]
if {$full} {
    set settled [lrange [measure::sample $times $diff [bench::sample_times [expr {$first + $full_opening}] [expr {$stop - 1}]]] end-[expr {$full_cycles - 1}] end]
    bench::figure full_gain_100_db [gain [measure::mean $settled] [lindex [measure::tone $settled $fs $tone] 0]]
}
bench::figure cpu_s [expr {$cpu}] %.1f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
