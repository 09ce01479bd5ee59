source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# Twenty clock cycles of the whole circuit with the solver settings of the
# whole-circuit benches: reset released in cycle 2, calibration under way.
set cycles 20
set deck [bench::top_deck cpu "0.9" "0.9" 2 $cycles "v(outp) v(outn) v(cal_done)"]
lassign [bench::ngspice $deck] log cpu wall
bench::figure cpu_s [expr {$cpu}] %.1f
bench::figure cpu_s_per_cycle [expr {$cpu / $cycles}] %.3f
