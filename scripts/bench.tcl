source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable header ""               ;# corner header, when not signoff's own
    variable logic cells/lapis_logic.spice
    variable schematic_bq1 0         ;# first biquad from its schematic, not its layout
    variable period 50e-6            ;# 20 kHz clock
    variable clock_delay 10e-6       ;# first rising clock edge
    variable sample_offset 24e-6     ;# end of phase 1, 1 us before the falling edge
}

# SIGNOFF ENVIRONMENT

# A value that signoff sets for a command bench. A missing one stops the bench.
proc bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::vdd {} {
    env VDD
}

# Figures are printed as signoff reads them, one name and value a line.
proc bench::figure {name value {format %.4f}} {
    if {![measure::is_number $value]} {
        error "figure $name has no value ('$value')"
    }
    puts "$name = [format $format $value]"
}

# DECKS

# Project files that a deck includes, copied into the run folder with $ROOT
# written out, because ngspice reads the co-simulation path literally.
proc bench::local_copy {relative} {
    variable root
    set source [file join $root $relative]
    set channel [open $source r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set target [file join [env DIR] [file tail $relative]]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# The lines that load the corner's models and the listed cells, the drawn first
# biquad among them, and the levels above them that the whole circuit needs.
proc bench::circuit_includes {} {
    variable header
    variable logic
    variable schematic_bq1
    set lines [list ".include [expr {$header eq {} ? [env HEADER] : $header}]"]
    # ngspice keeps the first definition of a subcircuit, so a schematic
    # included ahead of the netlist stands in for the extracted biquad.
    if {$schematic_bq1} {
        lappend lines ".include [local_copy cells/lapis_bq1.spice]"
    }
    lappend lines ".include [env NETLIST]"
    lappend lines ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    foreach file [list $logic cells/lapis_bq2.spice cells/lapis_top.spice] {
        lappend lines ".include [local_copy $file]"
    }
    join $lines \n
}

# Instants of the output samples (end of phase 1) of clock cycles first..last.
proc bench::sample_times {first last} {
    variable period
    variable clock_delay
    variable sample_offset
    set times {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend times [expr {$clock_delay + $n * $period + $sample_offset}]
    }
    return $times
}

# Time of the rising clock edge that opens cycle n.
proc bench::edge_time {n} {
    variable period
    variable clock_delay
    expr {$clock_delay + $n * $period}
}

# Whole-circuit testbench: supply, clock with real edges through a source
# resistance, reset, differential input through 10 kOhm a side, 2 pF a side of
# ADC load. input_p and input_n are source specifications around the 0.9 V
# common mode. Reset is released 10 us into the first cycle of the list
# reset_cycles and, where a second is given, asserted again 10 us into it.
proc bench::top_deck {name input_p input_n reset_cycles stop_cycle saves {extra ""}} {
    variable period
    variable clock_delay
    set vdd [vdd]
    lassign $reset_cycles release_cycle reassert_cycle
    set release [expr {[edge_time $release_cycle] + 10e-6}]
    set reset_wave "0 {vdd} $release {vdd} [expr {$release + 5e-9}] 0"
    if {$reassert_cycle ne ""} {
        set reassert [expr {[edge_time $reassert_cycle] + 10e-6}]
        append reset_wave " $reassert 0 [expr {$reassert + 5e-9}] {vdd}"
    }
    set stop [expr {[edge_time $stop_cycle]}]
    set deck [file join [env DIR] $name.sp]
    set channel [open $deck w]
    puts $channel "* LAPIS whole circuit, $name
[circuit_includes]

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vclock clock_source 0 [clock_wave $stop_cycle]
rclock clock_source clk 1k
vreset reset_source 0 pwl($reset_wave)
rreset reset_source reset 1k

* INPUT THROUGH 10 KOHM A SIDE
vinp source_p 0 $input_p
vinn source_n 0 $input_n
rinp source_p inp 10k
rinn source_n inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn clk reset cal_done lapis_top
$extra
[solver_options]
.control
set num_threads=1
save $saves
tran 100n $stop 0 5u
rusage time
wrdata [file join [env DIR] $name.txt] $saves
.endc
.end"
    close $channel
    return $deck
}

# The bench clock: 5 ns edges, high for half the period less one edge, first
# rising edge at clock_delay, written out corner by corner up to cycle last.
# Its waveform has a corner every nanosecond for 15 ns after each rising edge.
# The corners force short time steps there, because one step across that edge,
# where the sequencer reads the latch while its strobe is still high, let the
# solver settle the regenerated StrongARM in its other state (seen with gear and
# with trapezoidal integration, at trtol 7 and 20); with the forced steps it
# holds. A repeated waveform (r=) does not serve, since ngspice sets breakpoints
# only in its first period.
proc bench::clock_wave {last} {
    variable period
    variable clock_delay
    set lines [list "pwl(0 0"]
    for {set cycle 0} {$cycle <= $last} {incr cycle} {
        set edge [expr {$clock_delay + $cycle * $period}]
        set points {}
        for {set n 0} {$n <= 15} {incr n} {
            set level [expr {$n < 5 ? "{[format %.1f [expr {0.2 * $n}]]*vdd}" : "{vdd}"}]
            lappend points [format %.9e [expr {$edge + $n * 1e-9}]] [expr {$n == 0 ? 0 : $level}]
        }
        lappend points [format %.9e [expr {$edge + $period / 2.0}]] {{vdd}} [format %.9e [expr {$edge + $period / 2.0 + 5e-9}]] 0
        lappend lines "+ [join $points]"
    }
    lappend lines "+ )"
    join $lines \n
}

# Solver settings of every whole-circuit transient. Nearly all time points fall
# in the first 75 ns after each clock edge, and the figures are read from settled
# samples whose charge the integration conserves at any step, so the truncation
# error is loosened (trtol, chgtol) and the largest step is 5 us. Against tighter
# settings the sampled outputs of 150 cycles agreed within 10 uV at 0.1 V. KLU is
# about 1.5 times faster than the default solver here. The method is gear, which
# damps the ringing of the trapezoidal rule on the latch's regenerating nodes.
proc bench::solver_options {} {
    return ".option klu reltol=1e-3 trtol=20 chgtol=1e-13 method=gear"
}

# SIMULATION

# Run ngspice on a deck in the run folder. Any error, abort or missing output
# fails the bench, since a figure from a broken run is no figure. Returns the
# log's path, ngspice's own analysis time, the wall seconds, the log's text and
# the CPU seconds (user and system) of the ngspice process. ngspice's analysis
# time is a clock time in this build: two runs that share one core each report
# about twice their CPU seconds.
proc bench::ngspice {deck} {
    return [lindex [ngspice_side_by_side [list $deck]] 0]
}

# Run ngspice on several decks at once, one process a deck, and check each log
# as above. Returns one list as bench::ngspice gives for each deck, in order;
# the wall seconds run from the common start to the moment each run was found
# finished. Runs started together see the same load on the machine, which is
# what a ratio of their CPU seconds needs; pinned, they also share one core,
# whose speed then cancels from the ratio. bash's times gives the CPU seconds
# of each ngspice process, the shell's only child.
proc bench::ngspice_side_by_side {decks {pinned 0}} {
    set started [clock milliseconds]
    set command ngspice
    if {$pinned} {
        set command "taskset -c [first_cpu] ngspice"
    }
    set script "$command -b \"\$1\" > \"\$2\" 2>&1; status=\$?; times > \"\$3\"; exit \$status"
    set pipes {}
    foreach deck $decks {
        set root [file rootname $deck]
        lappend pipes [open [list | bash -c $script bench $deck $root.log $root.times] w]
    }
    set ends {}
    foreach pipe $pipes {
        set status [catch {close $pipe} message]
        lappend ends [list $status $message [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    set runs {}
    foreach deck $decks end $ends {
        lassign $end status message wall
        set root [file rootname $deck]
        set log $root.log
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\y} {simulation\(s\) aborted} {Timestep too small} {doAnalyses: } {(?m)^Unable to open}} {
            if {[regexp -- $pattern $text line]} {
                error "ngspice failed on $deck: [string range [lindex [regexp -inline -- "$pattern.*" $text] 0] 0 200]"
            }
        }
        if {$status} {
            error "ngspice exited with an error on $deck: $message"
        }
        set analysis [lindex [regexp -all -inline {Total analysis time \(seconds\) =\s*(\S+)} $text] end]
        lappend runs [list $log $analysis $wall $text [child_cpu $root.times]]
    }
    return $runs
}

# The CPU seconds of a shell's children from the output of bash's times: its
# second line holds their user and system times as 1m2.345s 0m0.678s.
proc bench::child_cpu {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "unreadable CPU times in $path"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# The first processor this process may run on, from the kernel's own list.
proc bench::first_cpu {} {
    set channel [open /proc/self/status r]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^Cpus_allowed_list:\s*(\d+)} $text -> cpu]} {
        error "no Cpus_allowed_list in /proc/self/status"
    }
    return $cpu
}

# RESTART WINDOWS

# Pole pairs {radius angle} of the two biquads, as the capacitor units of their
# cells realise them, for the restart fit.
proc bench::restart_poles {} {
    variable root
    if {[info commands ::model::units] eq ""} {
        source [file join $root scripts model.tcl]
    }
    if {[info commands ::filter::realised] eq ""} {
        source [file join $root scripts filter.tcl]
    }
    set poles {}
    foreach cell {lapis_bq1 lapis_bq2} {
        set units [model::units [model::subcircuit [file join $root cells $cell.spice] $cell]]
        set coefficients [filter::units_coefficients [dict create \
            ca [dict get $units ca] cb [dict get $units cb] n1 [dict get $units k1] n5 [dict get $units k5] \
            n3 [dict get $units k3] n4 [dict get $units k4] n6 [dict get $units k6]]]
        lappend poles [lrange [filter::realised $coefficients] 0 1]
    }
    return $poles
}

# The first cycle from first to last whose output sample finds cal_done high,
# which is the filter's first sample after the integrators were cleared.
proc bench::running_cycle {times done first last} {
    set levels [measure::sample $times $done [sample_times $first $last]]
    set index [lsearch -exact [lmap level $levels {expr {$level > 0.5 * [vdd]}}] 1]
    if {$index < 0} {
        error "cal_done never rose between cycles $first and $last"
    }
    expr {$first + $index}
}
