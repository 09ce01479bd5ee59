source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file normalize [bench::env DIR]]
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    error "FLOW_HOME does not hold the OpenROAD flow"
}

# TRIM LOAD
# Each trim output drives one trim input of an OTA. The gate area on t0 inside
# lapis_ota (the DAC switch and the complement inverter) is taken at the oxide
# capacitance of the kit's 1.8 V nfet, epsrox 3.9 over toxe 4.148 nm in
# sky130_fd_pr__nfet_01v8__tt.pm3.spice, or 8.3 fF/um2. The pfet's toxe of
# 4.23 nm would give 2% less on one device.
# The wire allowance is that of the phase lines in lapis_top, about 600 um of
# metal 2, because the trim lines may cross both biquads as well.
set oxide_ff_um2 [expr {3.9 * 8.8542e-12 / 4.148e-9 * 1e3}]
set wire_ff 100.0

proc subcircuit_lines {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $words -> found]} {
            set inside [expr {$found eq $name}]
        } elseif {[regexp {^\.ends} $words]} {
            set inside 0
        } elseif {$inside} {
            lappend lines $words
        }
    }
    return $lines
}

proc gate_area_um2 {lines net} {
    set area 0.0
    set gates 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [lindex $nodes 1] ne $net} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                error "device [lindex $words 0] on $net has no numeric $key"
            }
        }
        # Lengths are in microns, and no 1.8 V device is shorter than 0.15 um.
        if {[dict get $parameters l] < 0.15} {
            error "device [lindex $words 0] on $net is shorter than 0.15 um; the netlist must give microns"
        }
        set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set area [expr {$area + [dict get $parameters w] * [dict get $parameters l] * $copies}]
        incr gates
    }
    list $gates $area
}

set ota [subcircuit_lines [bench::env NETLIST] lapis_ota]
if {![llength $ota]} {
    error "the netlist holds no lapis_ota, whose trim inputs set the output load"
}
lassign [gate_area_um2 $ota t0] gates area
if {!$gates} {
    error "no gate on t0 inside lapis_ota"
}
set trim_load_ff [expr {$area * $oxide_ff_um2 + $wire_ff}]
puts [format "trim load %.1f fF: %d gates of %.3f um2 on t0 and %.0f fF of wire" $trim_load_ff $gates $area $wire_ff]

# FLOW
# The design and the RTL are copied side by side, as config.mk expects, and
# every result of the flow stays in the run folder.
file mkdir [file join $dir flow] [file join $dir rtl]
foreach file [glob -directory [file join $root flow] *] {
    file copy -force $file [file join $dir flow]
}
file copy -force [file join $root rtl lapis_seq.sv] [file join $dir rtl]
set work [file join $dir work]
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $dir flow config.mk] WORK_HOME=$work NUM_CORES=1]

# abc hangs where TERM is unset and TMPDIR is long.
set ::env(TMPDIR) /tmp

# Yosys and the OpenROAD GUI keep state under HOME and XDG_RUNTIME_DIR, which
# are moved into the run folder.
set runtime [file join $dir runtime]
file mkdir [file join $dir home] $runtime
file attributes $runtime -permissions 0700
set ::env(HOME) [file join $dir home]
set ::env(XDG_RUNTIME_DIR) $runtime
set ::env(LAPIS_TRIM_LOAD_FF) $trim_load_ff

proc run {label log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        puts [join [lrange $lines end-30 end] \n]
        error "$label failed: $message"
    }
}

cd $dir
set start [clock seconds]
run "the flow" [file join $dir flow.log] {*}$make finish
puts [format "flow took %.1f min" [expr {([clock seconds] - $start) / 60.0}]]

# TIMING
set timing_log [file join $dir timing.log]
run "the timing script" $timing_log {*}$make run RUN_SCRIPT=[file join $dir flow timing.tcl] RUN_LOG_NAME_STEM=7_timing
set results {}
set channel [open $timing_log r]
foreach line [split [read $channel] \n] {
    if {[regexp {^result (\S+) (\S+)$} $line -> name value]} {
        dict set results $name $value
    }
}
close $channel
proc result {name} {
    if {![dict exists $::results $name] || ![string is double -strict [dict get $::results $name]]} {
        error "the timing script gave no $name"
    }
    dict get $::results $name
}
result done

# ROUTING
# The router's last count in its log must agree with its final report.
set logs [file join $work logs sky130hd lapis_seq base]
set reports [file join $work reports sky130hd lapis_seq base]
set channel [open [file join $logs 5_2_route.log] r]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $channel]]
close $channel
if {![llength $counts]} {
    error "5_2_route.log gives no count of violations"
}
set violations [lindex $counts end]
set channel [open [file join $reports 5_route_drc.rpt] r]
set reported [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$reported != $violations} {
    error "5_route_drc.rpt lists $reported violations and the router log $violations"
}

# FIGURES
# Arrivals are single precision, so the derate reads 5% to within 1e-4.
set setup [tcl::mathfunc::min [result setup_slow] [result setup_fast]]
set hold [tcl::mathfunc::min [result hold_slow] [result hold_fast]]
set derate [tcl::mathfunc::min [result derate_max_slow] [result derate_min_slow] \
    [result derate_max_fast] [result derate_min_fast]]
puts [format "die %.0f um2" [result die_um2]]
bench::figure setup_slack_ns $setup %.3f
bench::figure hold_slack_ns $hold %.3f
bench::figure route_violations $violations %d
bench::figure derate_pct $derate %.2f
bench::figure cells [result cells] %d
bench::figure area_um2 [result area_um2] %.1f
