source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
source [file join $bench::root scripts model.tcl]

set fs [expr {1.0 / $bench::period}]
set work [bench::env DIR]

# CIRCUIT AT THIS CORNER
set circuit [model::prepare $work]
dict with circuit {}
puts "OTA: raw offset [format %.4f [expr {1e3 * $raw}]] mV, step [format %.4f [expr {1e3 * $step}]] mV, code $code"
puts "units of lapis_bq1: $units1"
puts "units of lapis_bq2: $units2"

# RECORDS
# Every record starts from cleared integrators. 1,000 samples settle the slowest
# pole (radius 0.980) to e^-20 before a record is read. Each cycle takes the input
# at the end of phase 1 and half a period later at the end of phase 2, and the
# model gives the phase-1 output that the ADC reads.
set settle 1000
set level 0.2                       ;# differential DC level, V
set amplitude 0.4                   ;# stop-band tone peak, V
set atten_freqs {}
# A tone at 10 kHz, half the sample rate, is sampled at the same two phases in
# every period and has no amplitude of its own, so the grid ends 20 Hz short of it.
for {set f 1000} {$f < 10000} {incr f 20} {
    lappend atten_freqs $f          ;# 20 Hz steps, whole periods in 1,000 samples
}
set ripple_freqs {1 2 3 5 7 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100}
set thd_freq 30
set thd_amplitude 0.6               ;# 1.2 Vpp differential

set records {}
foreach sign {1 -1} {
    lappend records [model::level_record [expr {$sign * $level}] [expr {$settle + 1000}]]
}
foreach f $atten_freqs {
    lappend records [model::tone_record $f $amplitude 0.0 [expr {$settle + 1000}] $fs]
}
foreach f $ripple_freqs {
    lappend records [model::tone_record $f $amplitude 0.0 [expr {$settle + 20000}] $fs]
}
lappend records [model::tone_record $thd_freq $thd_amplitude 0.0 [expr {$settle + 2000}] $fs]

lassign [model::run $parameters $records $work] outputs report
puts [string trim $report]

# FIGURES
set windows [lmap output $outputs {lrange $output $settle end}]
set dc_gain [expr {([measure::mean [lindex $windows 0] 1000] - [measure::mean [lindex $windows 1] 1000]) / (2.0 * $level)}]
set dc_db [measure::db [expr {abs($dc_gain)}]]

set index 2
set response [open [file join $work model_response.txt] w]
set atten_min ""
foreach f $atten_freqs {
    set gain_db [measure::db [expr {[model::coherent_tone [lindex $windows $index] $fs $f] / $amplitude}]]
    set atten [expr {$dc_db - $gain_db}]
    if {$atten_min eq "" || $atten < $atten_min} {
        set atten_min $atten
        set atten_min_f $f
    }
    if {$f == 1000} {
        set atten_1k $atten
    }
    puts $response "$f [expr {$gain_db - $dc_db}]"
    incr index
}
set passband {}
foreach f $ripple_freqs {
    set gain_db [measure::db [expr {[model::coherent_tone [lindex $windows $index] $fs $f] / $amplitude}]]
    lappend passband [expr {$gain_db - $dc_db}]
    puts $response "$f [expr {$gain_db - $dc_db}]"
    incr index
}
close $response
set thd [model::thd_dbc [lindex $windows $index] $fs $thd_freq]

bench::figure atten_min_db $atten_min %.2f
bench::figure atten_min_hz $atten_min_f %.0f
bench::figure atten_1k_db $atten_1k %.2f
bench::figure ripple_db [model::ripple_db $passband] %.4f
bench::figure gain_100_db [lindex $passband end] %.4f
bench::figure thd_dbc $thd %.1f
bench::figure dc_gain_db $dc_db %.4f
bench::figure ota_swing_v [expr {min(-[lindex $levels 0], [lindex $levels end])}] %.3f
set middle 0
foreach v $levels {
    if {abs($v) < abs([lindex $levels $middle])} {
        set middle [lsearch -exact $levels $v]
    }
}
bench::figure ota_gain_db [measure::db [lindex $gains $middle]] %.1f
bench::figure raw_offset_mv [expr {1e3 * $raw}] %.4f
bench::figure trim_step_mv [expr {1e3 * $step}] %.4f
