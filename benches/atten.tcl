source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
source [file join $bench::root scripts model.tcl]

# RECORD
# One record on nominal devices: a differential DC level with a 1 kHz tone of
# full-scale peak. Reset is released in cycle 4 and cal_done rises 60 cycles
# later. The filter then restarts from cleared integrators with both present,
# and the restart fit reads the level and the tone from 160 samples that open
# 10 samples after the restart, while the filter still rings. With the poles 1%
# away from those of the capacitor units the fit reads an 80 dB tone within
# 0.05 dB (tests/restart_fit.test). The argument full runs on until 500
# samples after the restart and also reads six whole tone periods from there
# with a Hann window, as a check of the short record.
# The DC gain rests on one level, so the output offset after calibration
# enters it. On nominal devices that offset is a fraction of a millivolt
# (make tone_off); up to 1.7 mV it moves the DC gain, and the attenuation
# with it, by at most 0.074 dB.
set level 0.2            ;# differential DC level, V
set amplitude 0.4        ;# differential 1 kHz peak, V
set tone 1000.0
set release 4
set opening 10
set window_cycles 160
set latest [expr {$release + 64}]    ;# last cycle in which the filter may restart
set full [expr {"full" in $argv}]
set full_opening 500
set full_cycles 120      ;# six tone periods
set stop [expr {$latest + ($full ? $full_opening + $full_cycles : $opening + $window_cycles) + 1}]
set tone_off [expr {"tone_off" in $argv}]
set poles [bench::restart_poles]

# Level and tone of a window, read by the restart fit.
proc read_window {samples} {
    set fit [measure::restart_fit $samples -poles $::poles -tones $::tone -fs [expr {1.0 / $bench::period}]]
    list [dict get $fit level] [lindex [measure::fitted_tone $fit $::tone] 0]
}

# The tone-off floor is read at +level and -level, whose mean gives the output
# offset that the single level rests on.
set fs [expr {1.0 / $bench::period}]
set half [expr {$tone_off ? 0.0 : $amplitude / 2.0}]
set results {}
set total_cpu 0.0
set runs [expr {$tone_off ? {1 plus -1 minus} : {1 plus}}]
foreach {sign name} $runs {
    set dc [expr {$sign * $level / 2.0}]
    set deck [bench::top_deck atten_$name \
        "sin([expr {0.9 + $dc}] $half $tone)" "sin([expr {0.9 - $dc}] -$half $tone)" \
        $release $stop "v(outp) v(outn) v(cal_done)"]
    lassign [bench::ngspice $deck] log analysis wall text cpu
    set total_cpu [expr {$total_cpu + $cpu}]
    set rows [measure::read_table [file join [bench::env DIR] atten_$name.txt] 6]
    set times [measure::column $rows 0]
    set diff [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]

    set first [bench::running_cycle $times [measure::column $rows 5] $release $latest]
    set window_start [expr {$first + $opening}]
    set samples [measure::sample $times $diff [bench::sample_times $window_start [expr {$window_start + $window_cycles - 1}]]]
    lassign [read_window $samples] mean out_amplitude
    lappend results [list $mean $out_amplitude]
    if {$full} {
        set settled [measure::sample $times $diff [bench::sample_times [expr {$first + $full_opening}] [expr {$stop - 1}]]]
        set settled [lrange $settled end-[expr {$full_cycles - 1}] end]
        set full_result [list [measure::mean $settled] [lindex [measure::tone $settled $fs $tone] 0]]
    }
    if {$name eq "plus"} {
        set record_times $times
        set record_done [measure::column $rows 5]
        set record_first $first
    }
    puts "run $name: filter running from cycle $first, mean [format %.6f $mean] V, 1 kHz [format %.3e $out_amplitude] V, CPU $cpu s for $stop cycles"
}

# FIGURES
proc attenuation {mean out_amplitude} {
    expr {[measure::db [expr {abs($mean / $::level)}]] - [measure::db [expr {$out_amplitude / $::amplitude}]]}
}
lassign [lindex $results 0] mean out_amplitude
set dc_gain [expr {$mean / $level}]
bench::figure dc_gain_db [measure::db [expr {abs($dc_gain)}]]
if {!$tone_off} {
    bench::figure atten_1k_db [attenuation $mean $out_amplitude] %.2f
    if {$full} {
        bench::figure full_dc_gain_db [measure::db [expr {abs([lindex $full_result 0] / $level)}]]
        bench::figure full_atten_1k_db [attenuation {*}$full_result] %.2f
    }
} else {
    # The 1 kHz bin with the tone off, relative to DC as the tone's attenuation is read.
    set floors [lmap result $results {
        expr {[measure::db [expr {abs($dc_gain)}]] - [measure::db [expr {[lindex $result 1] / $amplitude}]]}
    }]
    bench::figure floor_1k_db [measure::worst min $floors] %.2f
    bench::figure offset_mv [expr {1000.0 * ([lindex $results 0 0] + [lindex $results 1 0]) / 2.0}] %.3f
}
bench::figure cpu_s $total_cpu %.1f
bench::figure cpu_s_per_cycle [expr {$total_cpu / ($stop * [llength $results])}] %.3f

# MODEL REPLAY
# The sequencer opens the shorts and raises cal_done at the same rising clock edge,
# so the first cycle whose sample (end of phase 1) finds cal_done high is the first
# in which the filter runs. The model's first line is the cycle before it, the last
# under the shorts, which open at its end with its phase-2 input on the unswitched
# capacitors. Line k is then cycle first - 1 + k, and its phase-1 output is the
# circuit's sample of that cycle. Each line's inputs come from the sources' own
# expressions at the cycle's sample instant and 25 us later, 1 us before the next
# rising edge. The replay's window holds the circuit's samples one for one and
# passes through the same fit. The sections' static transfer stays at zero
# here, since only the model bench fits it, and at 1 kHz it moves the figure by
# far less than 0.1 dB.
if {!$tone_off} {
    set work [bench::env DIR]
    set parameters [dict get [model::prepare $work] parameters]

    set first $record_first
    set window_start [expr {$first + $opening}]
    set window_end [expr {$window_start + $window_cycles}]
    set pi [expr {acos(-1.0)}]
    set input {}
    for {set n [expr {$first - 1}]} {$n < $window_end} {incr n} {
        set instants [list [lindex [bench::sample_times $n $n] 0] [expr {[bench::edge_time [expr {$n + 1}]] - 1e-6}]]
        lappend input [lmap t $instants {expr {$level + $amplitude * sin(2.0 * $pi * $tone * $t)}}]
    }
    lassign [model::run $parameters [list $input] $work] outputs
    set replay [lrange [lindex $outputs 0] [expr {$window_start - $first + 1}] end]
    if {[llength $replay] != $window_cycles} {
        error "the replay holds [llength $replay] samples for the window's $window_cycles"
    }
    set model_atten [attenuation {*}[read_window $replay]]
    puts "model replay: lines from cycle [expr {$first - 1}], window of cycles $window_start to [expr {$window_end - 1}]"
    bench::figure model_atten_1k_db $model_atten %.2f
    bench::figure model_delta_db [expr {abs([attenuation {*}[lindex $results 0]] - $model_atten)}] %.2f
}
