source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# Reset is held for the whole record, so the filter runs with every trim at
# mid-scale from a cold start. The raw offset is read over the 20 cycles before
# cycle 150 and before cycle 300, which must agree within 0.1 mV for a raw
# offset read after 150 cycles of reset to be a settled one.
set stop 300
set average 20
set deck [bench::top_deck raw_settle "0.9" "0.9" [expr {$stop + 10}] $stop "v(outp) v(outn)"]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] raw_settle.txt] 4]
set times [measure::column $rows 0]
set out [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]
set early [measure::mean [measure::sample $times $out [bench::sample_times [expr {150 - $average}] 149]]]
set late [measure::mean [measure::sample $times $out [bench::sample_times [expr {$stop - $average}] [expr {$stop - 1}]]]]
puts "raw offset [format %.4f [expr {1000.0 * $early}]] mV after 150 cycles, [format %.4f [expr {1000.0 * $late}]] mV after 300, CPU $cpu s"

# FIGURES
bench::figure offset_150_mv [expr {1000.0 * $early}]
bench::figure offset_300_mv [expr {1000.0 * $late}]
bench::figure settle_error_mv [expr {abs(1000.0 * ($late - $early))}]
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
