source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# Reset is released at the first clock edge and cal_done rises in cycle 61.
# The supply current of a running filter repeats every clock cycle, so its mean
# over ten whole cycles from cycle 62 is its mean while filtering. The window
# starts and ends 1 us before a rising clock edge, away from the edge's spikes.
set release 0
set first 62
set cycles 10
set stop [expr {$first + $cycles}]

set deck [bench::top_deck idd "0.9" "0.9" $release $stop "i(vsupply) v(cal_done)"]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] idd.txt] 4]
set times [measure::column $rows 0]
set start [expr {[bench::edge_time $first] - 1e-6}]
set done [measure::sample $times [measure::column $rows 3] [list $start]]
if {$done < 0.5 * [bench::vdd]} {
    error "cal_done is low at cycle $first, so the filter was not running"
}
set current [measure::average $times [measure::column $rows 1] $start [expr {[bench::edge_time $stop] - 1e-6}]]
puts "CPU $cpu s for $stop cycles"

# FIGURES
# The source's current flows into its positive node, so the supply draws its negative.
bench::figure idd_ua [expr {-1e6 * $current}] %.2f
bench::figure cpu_s [expr {$cpu}] %.1f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
