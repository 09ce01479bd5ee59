source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# As the attenuation bench, with a 100 Hz tone and a window of two tone periods
# that opens 200 samples after cal_done. On the response of the capacitor units
# of cells/ this record reads the gain within 0.01 dB of its settled value at
# any tone phase. The argument full opens it 300 samples after cal_done, for a
# check of the short record. The DC reference comes from one level, so the output offset
# enters it: 4 mV at 0.25 V is 0.14 dB at most.
set level 0.25
set amplitude 0.3
set tone 100.0
set release 4
set settle [expr {"full" in $argv ? 300 : 200}]
set window_start [expr {$release + 60 + $settle}]
set window_cycles 400
set stop [expr {$window_start + $window_cycles + 1}]

set fs [expr {1.0 / $bench::period}]
set deck [bench::top_deck passband "sin([expr {0.9 + $level / 2.0}] [expr {$amplitude / 2.0}] $tone)" \
    "sin([expr {0.9 - $level / 2.0}] -[expr {$amplitude / 2.0}] $tone)" $release $stop "v(outp) v(outn) v(cal_done)"]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] passband.txt] 6]
set times [measure::column $rows 0]
set diff [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]
set done [measure::sample $times [measure::column $rows 5] [bench::sample_times $window_start $window_start]]
if {$done < 0.5 * [bench::vdd]} {
    error "cal_done is low at the start of the window, so the filter never ran"
}
set samples [lrange [measure::sample $times $diff [bench::sample_times $window_start [expr {$stop - 1}]]] end-[expr {$window_cycles - 1}] end]
lassign [measure::tone $samples $fs $tone] out_amplitude
set dc_gain [expr {[measure::mean $samples] / $level}]
puts "mean [format %.6f [measure::mean $samples]] V, 100 Hz [format %.6f $out_amplitude] V, CPU $cpu s for $stop cycles"

# FIGURES
bench::figure gain_100_db [expr {[measure::db [expr {$out_amplitude / $amplitude}]] - [measure::db [expr {abs($dc_gain)}]]}]
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
