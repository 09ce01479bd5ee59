source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# Twenty clock cycles of the whole circuit with the solver settings of the
# whole-circuit benches, reset released in cycle 2 so that calibration is under
# way: once with the first biquad as extracted, once from its schematic. The
# two runs start together on one core, one ngspice process each, so that both
# see the same core and the same load; run one after the other, a change of load
# between them moved the ratio by more than its margin. Each figure is the CPU
# time of its ngspice process, not ngspice's analysis time, which is a clock
# time and would count the other run's share of the core.
set cycles 20
set decks {}
foreach schematic {0 1} name {extracted schematic} {
    set bench::schematic_bq1 $schematic
    lappend decks [bench::top_deck cpu_$name "0.9" "0.9" 2 $cycles "v(outp) v(outn) v(cal_done)"]
}
set results {}
set total 0.0
foreach schematic {0 1} name {extracted schematic} run [bench::ngspice_side_by_side $decks 1] {
    lassign $run log analysis wall text cpu
    if {$cpu <= 0} {
        error "the $name run took no CPU time"
    }
    set redefined [regexp {redefinition of \.subckt lapis_bq1\y} $text]
    if {$redefined != $schematic} {
        error "the $name run did not simulate the first biquad it was meant to"
    }
    dict set results $name [expr {$cpu / $cycles}]
    set total [expr {$total + $cpu}]
    puts "$name: CPU $cpu s for $cycles cycles"
}

# FIGURES
bench::figure cpu_s $total %.1f
bench::figure cpu_s_per_cycle [dict get $results extracted] %.3f
bench::figure schematic_cpu_s_per_cycle [dict get $results schematic] %.3f
bench::figure extracted_ratio [expr {[dict get $results extracted] / [dict get $results schematic]}] %.3f
