source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# Nominal devices, zero differential input. Reset is released in cycle 4 and
# cal_done rises 60 cycles later, after which the filter runs for 36 cycles.
set release 4
set stop 100
set vdd [bench::vdd]

set saves {v(outp) v(outn) v(cal_done) v(xdut.q) v(xdut.strobe) v(xdut.cmpp) v(xdut.cmpn) v(reset)}
for {set bit 0} {$bit < 20} {incr bit} {
    lappend saves "v(xdut.t$bit)"
}
set deck [bench::top_deck datasheet_cal "0.9" "0.9" $release $stop $saves]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] datasheet_cal.txt] [expr {2 * [llength $saves]}]]
set times [measure::column $rows 0]
puts "CPU $cpu s for $stop cycles"

proc wave {index} {
    measure::column $::rows [expr {2 * $index + 1}]
}

# TRIM CODES
# Trims are held relative to mid-scale with the MSB inverted, so the five lines
# of an OTA read as a two's complement code from -16 to 15.
proc trim_code {levels} {
    set code 0
    foreach level $levels weight {1 2 4 8 -16} {
        if {$level > 0.5 * $::vdd} {
            incr code $weight
        }
    }
    return $code
}

# TRACE
# One row a simulator time point, time in clock cycles from the first rising
# edge. The trims change only at rising edges, where their buffers switch a few
# nanoseconds apart, so each cycle's codes are read 20 us after its edge and
# held for the whole cycle.
set instants {}
for {set cycle 0} {$cycle < $stop} {incr cycle} {
    lappend instants [expr {[bench::edge_time $cycle] + 20e-6}]
}
set lines {}
for {set index 8} {$index < 28} {incr index} {
    lappend lines [measure::sample $times [wave $index] $instants]
}
set cycle_codes {}
for {set cycle 0} {$cycle < $stop} {incr cycle} {
    set bits [lmap line $lines {lindex $line $cycle}]
    set codes {}
    for {set ota 0} {$ota < 4} {incr ota} {
        lappend codes [trim_code [lrange $bits [expr {5 * $ota}] [expr {5 * $ota + 4}]]]
    }
    lappend cycle_codes $codes
}
set trace [file join [bench::env DIR] calibration_trace.txt]
set channel [open $trace w]
puts $channel "# cycle out_mv latch_mv ota1 ota2 ota3 ota4 reset cal_done"
foreach row $rows {
    set t [lindex $row 0]
    lassign [lmap index {1 3 5 11 13 15} {lindex $row $index}] outp outn done cmpp cmpn reset
    set cycle [expr {($t - $bench::clock_delay) / $bench::period}]
    set codes [lindex $cycle_codes [expr {max(0, min($stop - 1, int(floor($cycle))))}]]
    puts $channel [format "%.4f %.4f %.4f %d %d %d %d %d %d" $cycle \
        [expr {1000.0 * ($outp - $outn)}] [expr {1000.0 * ($cmpp - $cmpn)}] \
        {*}$codes [expr {$reset > 0.5 * $vdd}] [expr {$done > 0.5 * $vdd}]]
}
close $channel

# CYCLES TO CAL_DONE
set released [expr {[bench::edge_time $release] + 10e-6}]
set done_time ""
foreach t $times v [wave 2] {
    if {$t > $released && $v > 0.5 * $vdd} {
        set done_time $t
        break
    }
}
if {$done_time eq ""} {
    error "cal_done never rose within $stop cycles"
}
set cycles [expr {int(floor(($done_time - [bench::edge_time [expr {$release + 1}]]) / $bench::period)) + 1}]

# LATCH DECISIONS
# The sequencer reads the latch at the rising edge where the strobe falls, MSB
# first, ota1 first. The code that the decisions spell must equal the code on
# the trim lines after cal_done, which checks the trace's reading of the lines.
set strobe [wave 4]
set q [wave 3]
set decisions {}
for {set i 1} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t <= $released || $t >= $done_time} {
        continue
    }
    if {[lindex $strobe [expr {$i - 1}]] > 0.5 * $vdd && [lindex $strobe $i] <= 0.5 * $vdd} {
        set edge [expr {$bench::clock_delay + round(($t - $bench::clock_delay) / $bench::period) * $bench::period}]
        set level [lindex [measure::sample $times $q [list $edge]] 0]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "latch undecided at [format %.1f [expr {$edge * 1e6}]] us ([format %.3f $level] V)"
        }
        lappend decisions [expr {$level > 0.5 * $vdd}]
    }
}
if {[llength $decisions] != 20} {
    error "[llength $decisions] latch decisions before cal_done, 20 expected"
}

set codes {}
for {set ota 0} {$ota < 4} {incr ota} {
    set from_lines [lindex $cycle_codes end $ota]
    set stored [lrange $decisions [expr {5 * $ota}] [expr {5 * $ota + 4}]]
    lset stored 0 [expr {![lindex $stored 0]}]
    set from_latch [trim_code [lmap bit [lreverse $stored] {expr {$bit ? $vdd : 0.0}}]]
    if {$from_lines != $from_latch} {
        error "ota[expr {$ota + 1}] holds code $from_lines on its trim lines, its latch decisions give $from_latch"
    }
    lappend codes $from_lines
}
puts "latch decisions, ota1 MSB first: [join $decisions {}]"

# FIGURES
bench::figure cal_cycles $cycles %d
foreach code $codes ota {1 2 3 4} {
    bench::figure code_ota$ota $code %d
}
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
