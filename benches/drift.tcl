source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORDS
# Two runs of one mismatch sample, which keeps its draw because both decks use
# the sample's seed. The first calibrates at -40 C from a cold start and reads
# the trim codes once cal_done is high. The second runs at 85 C with those codes
# held at the trim buffers' inputs, while the sequencer goes through its
# sequence without reaching them, and reads the output offset and the OTA
# residuals 130 cycles after cal_done, as the cal bench does.
set average 20
set settled 210
set otas {ota1 xbq1.ga ota2 xbq1.gb ota3 xbq2.ga ota4 xbq2.gb}
set trims {19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}

proc header_at {celsius name} {
    set channel [open [bench::env HEADER] r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.temp\s+\S+$} $text ".temp $celsius" text]} {
        error "the corner header has no .temp line"
    }
    set path [file join [bench::env DIR] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# CALIBRATION AT -40 C
set bench::header [header_at -40 header_cold.spice]
set saves [concat {v(cal_done)} [lmap bit $trims {string cat "v(xdut.t" $bit ")"}]]
set deck [bench::top_deck drift_cold "0.9" "0.9" 0 66 $saves]
lassign [bench::ngspice $deck] log analysis wall text cpu_cold
set rows [measure::read_table [file join [bench::env DIR] drift_cold.txt] [expr {2 * [llength $saves]}]]
set times [measure::column $rows 0]
set end [bench::edge_time 66]
set instant [expr {$end - 1e-6}]
if {[lindex [measure::sample $times [measure::column $rows 1] [list $instant]] 0] < 0.5 * [bench::vdd]} {
    error "cal_done is low at the end of the cold calibration"
}
set code {}
set index 3
foreach bit $trims {
    set level [lindex [measure::sample $times [measure::column $rows $index] [list $instant]] 0]
    if {$level > 0.1 * [bench::vdd] && $level < 0.9 * [bench::vdd]} {
        error "trim line t$bit sits at $level V, neither high nor low"
    }
    lappend code [expr {$level > 0.5 * [bench::vdd]}]
    incr index 2
}
puts "trims at -40 C, t19 to t0: [join $code {}]"

# FILTER AT 85 C WITH THOSE TRIMS
set held [file join [bench::env DIR] lapis_logic_held.spice]
set channel [open [file join $bench::root cells lapis_logic.spice] r]
set text [read $channel]
close $channel
foreach bit $trims level $code {
    set rail [expr {$level ? "vdd" : "vss"}]
    if {![regsub -line "^(xt$bit) bt$bit " $text "\\1 $rail " text]} {
        error "no trim buffer xt$bit in cells/lapis_logic.spice"
    }
}
set channel [open $held w]
puts -nonewline $channel $text
close $channel
set bench::logic $held
set bench::header [header_at 85 header_hot.spice]
set saves {v(outp) v(outn) v(cal_done)}
foreach {ota node} $otas {
    lappend saves "v(xdut.${node}p)" "v(xdut.${node}n)"
}
set deck [bench::top_deck drift_hot "0.9" "0.9" 0 $settled $saves]
lassign [bench::ngspice $deck] log analysis wall text cpu_hot
set rows [measure::read_table [file join [bench::env DIR] drift_hot.txt] [expr {2 * [llength $saves]}]]
set times [measure::column $rows 0]
proc difference {a b} {
    lmap p [measure::column $::rows [expr {2 * $a + 1}]] n [measure::column $::rows [expr {2 * $b + 1}]] {expr {$p - $n}}
}
set offset [measure::mean [measure::sample $times [difference 0 1] [bench::sample_times [expr {$settled - $average}] [expr {$settled - 1}]]]]
set ends {}
for {set n [expr {$settled - $average}]} {$n < $settled} {incr n} {
    lappend ends [expr {[bench::edge_time $n] - 1e-6}]
}
set residuals {}
set index 3
foreach {ota node} $otas {
    set value [expr {1000.0 * [measure::mean [measure::sample $times [difference $index [expr {$index + 1}]] $ends]]}]
    lappend residuals $value
    puts "$ota residual at 85 C with the -40 C trims [format %.4f $value] mV"
    incr index 2
}

# FIGURES
bench::figure offset_hot_mv [expr {abs(1000.0 * $offset)}]
bench::figure ota_residual_hot_mv [measure::worst max $residuals -magnitude]
bench::figure cpu_s_per_cycle [expr {($cpu_cold + $cpu_hot) / (66 + $settled)}] %.3f
