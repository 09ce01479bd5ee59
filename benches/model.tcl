source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
source [file join $bench::root scripts model.tcl]
source [file join $bench::root scripts transfer.tcl]

set fs [expr {1.0 / $bench::period}]
set work [bench::env DIR]

# CIRCUIT AT THIS CORNER
set circuit [model::prepare $work]
dict with circuit {}
puts "OTA: raw offset [format %.4f [expr {1e3 * $raw}]] mV, step [format %.4f [expr {1e3 * $step}]] mV, code $code"
puts "units of lapis_bq1: $units1"
puts "units of lapis_bq2: $units2"

# STATIC TRANSFER OF EACH SECTION
# Seven DC levels a section on transistors at this corner, each from cleared
# integrators, read by the restart fit. A cubic through them, referred to the
# section's input, carries the sections' distortion into the model, which the
# OTA's gain table alone would put near -100 dBc.
lassign [transfer::measure_sections $work [bench::restart_poles]] polynomial1 settled1 polynomial2 settled2 transfer_cpu transfer_cycles
set transfer {}
foreach polynomial [list $polynomial1 $polynomial2] settled [list $settled1 $settled2] section {1 2} {
    set terms [transfer::input_referred $polynomial]
    lappend transfer [dict create a2 [lindex $terms 0] a3 [lindex $terms 1]]
    puts "section $section: levels [lmap v $settled {format %.6f $v}] V, gain [format %.5f [lindex $polynomial 1]],\
        a2 [format %.3e [lindex $terms 0]] /V, a3 [format %.3e [lindex $terms 1]] /V^2"
}
puts "static transfer: CPU $transfer_cpu s for $transfer_cycles cycles of both sections"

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

lassign [model::run $parameters $records $work $transfer] outputs report
puts [string trim $report]

# The same distortion record without the static transfer, for the share of the OTA's gain table.
lassign [model::run $parameters [lrange $records end end] $work] table_only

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
bench::figure thd_gain_table_dbc [model::thd_dbc [lrange [lindex $table_only 0] $settle end] $fs $thd_freq] %.1f
foreach section {1 2} coefficients $transfer {
    bench::figure transfer${section}_a2 [dict get $coefficients a2] %.4e
    bench::figure transfer${section}_a3 [dict get $coefficients a3] %.4e
}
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
bench::figure cpu_s $transfer_cpu %.1f
bench::figure transfer_cpu_s_per_cycle [expr {$transfer_cpu / $transfer_cycles}] %.3f
