source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# Twenty clock cycles of the whole circuit with the solver settings of the
# whole-circuit benches, reset released in cycle 2 so that calibration is under
# way: once with the first biquad as extracted, once from its schematic, one
# after the other in one run so that both see the same machine.
set cycles 20
set results {}
foreach schematic {0 1} name {extracted schematic} {
    set bench::schematic_bq1 $schematic
    set deck [bench::top_deck cpu_$name "0.9" "0.9" 2 $cycles "v(outp) v(outn) v(cal_done)"]
    lassign [bench::ngspice $deck] log cpu wall text
    set redefined [regexp {redefinition of \.subckt lapis_bq1\y} $text]
    if {$redefined != $schematic} {
        error "the $name run did not simulate the first biquad it was meant to"
    }
    dict set results $name [expr {$cpu / $cycles}]
    puts "$name: CPU $cpu s for $cycles cycles"
}

# FIGURES
bench::figure cpu_s_per_cycle [dict get $results extracted] %.3f
bench::figure schematic_cpu_s_per_cycle [dict get $results schematic] %.3f
bench::figure extracted_ratio [expr {[dict get $results extracted] / [dict get $results schematic]}] %.3f
