source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
source [file join $bench::root scripts model.tcl]

# RECORD
# One record on nominal devices: a differential DC level with a 1 kHz tone of
# full-scale peak. Reset is released in cycle 4 and cal_done rises 60 cycles
# later. The filter then restarts from cleared integrators with both present,
# so the window opens 280 samples later and holds six tone periods. On the
# response of the capacitor units of cells/ this record reads the attenuation
# within 0.21 dB of its settled value and the DC gain within 0.005 dB, at any
# tone phase. The argument full opens the window 500 samples after cal_done,
# for a check of the short record.
# The DC gain rests on one level, so the output offset after calibration
# enters it. On nominal devices that offset is a fraction of a millivolt
# (make tone_off); up to 1.7 mV it moves the DC gain, and the attenuation
# with it, by at most 0.074 dB.
set level 0.2            ;# differential DC level, V
set amplitude 0.4        ;# differential 1 kHz peak, V
set tone 1000.0
set release 4
set settle [expr {"full" in $argv ? 500 : 280}]
set window_start [expr {$release + 60 + $settle}]
set window_cycles 120    ;# six tone periods
set stop [expr {$window_start + $window_cycles + 1}]
set tone_off [expr {"tone_off" in $argv}]

# The tone-off floor is read at +level and -level, whose mean gives the output
# offset that the single level rests on.
set fs [expr {1.0 / $bench::period}]
set half [expr {$tone_off ? 0.0 : $amplitude / 2.0}]
set results {}
set runs [expr {$tone_off ? {1 plus -1 minus} : {1 plus}}]
foreach {sign name} $runs {
    set dc [expr {$sign * $level / 2.0}]
    set deck [bench::top_deck atten_$name \
        "sin([expr {0.9 + $dc}] $half $tone)" "sin([expr {0.9 - $dc}] -$half $tone)" \
        $release $stop "v(outp) v(outn) v(cal_done)"]
    lassign [bench::ngspice $deck] log analysis wall text cpu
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
    set mean [measure::mean $samples]
    lappend results [list $mean $out_amplitude]
    if {$name eq "plus"} {
        set record_times $times
        set record_done [measure::column $rows 5]
    }
    puts "run $name: mean [format %.6f $mean] V, 1 kHz [format %.3e $out_amplitude] V, CPU $cpu s for $stop cycles"
}

# FIGURES
lassign [lindex $results 0] mean out_amplitude
set dc_gain [expr {$mean / $level}]
bench::figure dc_gain_db [measure::db [expr {abs($dc_gain)}]]
if {!$tone_off} {
    bench::figure atten_1k_db [expr {[measure::db [expr {abs($dc_gain)}]] - [measure::db [expr {$out_amplitude / $amplitude}]]}] %.2f
} else {
    # The 1 kHz bin with the tone off, relative to DC as the tone's attenuation is read.
    set floors [lmap result $results {
        expr {[measure::db [expr {abs($dc_gain)}]] - [measure::db [expr {[lindex $result 1] / $amplitude}]]}
    }]
    bench::figure floor_1k_db [measure::worst min $floors] %.2f
    bench::figure offset_mv [expr {1000.0 * ([lindex $results 0 0] + [lindex $results 1 0]) / 2.0}] %.3f
}
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f

# MODEL REPLAY
# The sequencer opens the shorts and raises cal_done at the same rising clock edge,
# so the first cycle whose sample (end of phase 1) finds cal_done high is the first
# in which the filter runs. The model's first line is the cycle before it, the last
# under the shorts, which open at its end with its phase-2 input on the unswitched
# capacitors. Line k is then cycle first - 1 + k, and its phase-1 output is the
# circuit's sample of that cycle. Each line's inputs come from the sources' own
# expressions at the cycle's sample instant and 25 us later, 1 us before the next
# rising edge. The replay's window holds the circuit's samples one for one and
# passes through the same estimates. The sections' static transfer stays at zero
# here, since only the model bench fits it.
if {!$tone_off} {
    set work [bench::env DIR]
    set parameters [dict get [model::prepare $work] parameters]

    set done_levels [measure::sample $record_times $record_done [bench::sample_times 0 [expr {$stop - 1}]]]
    set first [lsearch -exact [lmap v $done_levels {expr {$v > 0.5 * [bench::vdd] ? 1 : 0}}] 1]
    if {$first < 1 || $first >= $window_start} {
        error "cal_done never rose ahead of the window in the record"
    }
    set pi [expr {acos(-1.0)}]
    set input {}
    for {set n [expr {$first - 1}]} {$n < $stop} {incr n} {
        set instants [list [lindex [bench::sample_times $n $n] 0] [expr {[bench::edge_time [expr {$n + 1}]] - 1e-6}]]
        lappend input [lmap t $instants {expr {$level + $amplitude * sin(2.0 * $pi * $tone * $t)}}]
    }
    lassign [model::run $parameters [list $input] $work] outputs
    set replay [lrange [lindex $outputs 0] [expr {$window_start - $first + 1}] end]
    if {[llength $replay] != $stop - $window_start} {
        error "the replay holds [llength $replay] samples for the window's [expr {$stop - $window_start}]"
    }
    set replay [lrange $replay end-[expr {$window_cycles - 1}] end]
    lassign [measure::tone $replay $fs $tone] model_amplitude
    set model_gain [expr {[measure::mean $replay] / $level}]
    set model_atten [expr {[measure::db [expr {abs($model_gain)}]] - [measure::db [expr {$model_amplitude / $amplitude}]]}]
    set circuit_atten [expr {[measure::db [expr {abs($dc_gain)}]] - [measure::db [expr {$out_amplitude / $amplitude}]]}]
    puts "model replay: lines from cycle [expr {$first - 1}], window of cycles [expr {$stop - $window_cycles}] to [expr {$stop - 1}]"
    bench::figure model_atten_1k_db $model_atten %.2f
    bench::figure model_delta_db [expr {abs($circuit_atten - $model_atten)}] %.2f
}
