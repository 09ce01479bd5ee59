source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

set root $bench::root
set dir [bench::env DIR]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set gates [file join $dir lapis_seq_gates.v]
set otas 4

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tool output goes to a log, never to stdout, because signoff reads any line of
# the form name = value there as a figure.
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        puts stderr [string range [read_text $log] end-3000 end]
        error "[lindex $args 0] failed, see $log: $message"
    }
}

# TRIM WIDTH OF THE OTA
# The trim ports of lapis_ota are t4..t0 in the circuit under sign-off. The
# sequencer is tested only when its trim output serves four OTAs of that width.
proc ota_trim_bits {netlist} {
    set lines {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set definitions [lsearch -all -inline -regexp -nocase $lines {^\s*\.subckt\s+lapis_ota(\s|$)}]
    if {[llength $definitions] != 1} {
        error "$netlist holds [llength $definitions] definitions of lapis_ota, not one"
    }
    set ports {}
    foreach token [lrange [regexp -all -inline {\S+} [lindex $definitions 0]] 2 end] {
        if {[string match -nocase params:* $token] || [string first = $token] >= 0} {
            break
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
            error "garbled port '$token' in the lapis_ota definition of $netlist"
        }
        lappend ports [string tolower $token]
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "lapis_ota repeats a port in $netlist"
    }
    set trim [lsearch -all -inline -regexp $ports {^t[0-9]+$}]
    set bits [llength $trim]
    if {$bits == 0} {
        error "lapis_ota has no trim ports in $netlist"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[lsearch -exact $trim t$bit] < 0} {
            error "lapis_ota trim ports are not t[expr {$bits - 1}]..t0 in $netlist: $trim"
        }
    }
    return $bits
}

set ota_bits [ota_trim_bits [bench::env NETLIST]]

# SYNTHESIS
# The lpflow cells belong to power-gated domains and the probe cells to debug,
# so neither is mapped.
set script [file join $dir synth.ys]
write_text $script "read_liberty -lib $liberty
read_slang [file join $root rtl lapis_seq.sv] --top lapis_seq
hierarchy -check -top lapis_seq
synth -top lapis_seq -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
tee -q -o [file join $dir cells.txt] stat -liberty $liberty
write_verilog -noattr -noexpr $gates
"
set ::env(TMPDIR) /tmp
set started [clock milliseconds]
run_logged [file join $dir synth.log] yosys -q -l [file join $dir yosys.log] $script
puts "synthesis took [expr {([clock milliseconds] - $started) / 1000.0}] s"

# GATE-LEVEL NETLIST
set netlist [read_text $gates]
if {![regexp {(?n)^\s*output\s+\[(\d+):0\]\s+trim\s*;} $netlist -> msb]} {
    error "no trim output in $gates"
}
set trim_bits [expr {$msb + 1}]
if {$trim_bits != $otas * $ota_bits} {
    error "the sequencer drives $trim_bits trim bits, but $otas OTAs of $ota_bits bits need [expr {$otas * $ota_bits}]"
}

set cells 0
set registers 0
set data_nets {}
set held_nets {}
set loaded {}
foreach statement [split $netlist \;] {
    if {![regexp {^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+ |\S+)\s*\((.*)\)\s*$} $statement -> type name body]} {
        continue
    }
    incr cells
    if {![regexp {__(df|dl|sdf|edf)} $type]} {
        continue
    }

    # Flops only, on the sequencer clock, with no scan or latch pins
    set pins [dict create]
    foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        dict set pins $pin [string trim $net]
    }
    foreach pin [dict keys $pins] {
        if {$pin ni {CLK CLK_N D DE Q Q_N RESET_B SET_B}} {
            error "register $name ($type) has pin $pin, which the start-state loader does not drive"
        }
    }
    set clock [expr {[dict exists $pins CLK] ? [dict get $pins CLK] : [dict get $pins CLK_N]}]
    if {$clock ne "clk" || ![dict exists $pins D]} {
        error "register $name ($type) is not clocked from clk with a D input"
    }
    set data [dict get $pins D]
    if {[regexp {^\d*'} $data]} {
        error "register $name has a constant D input ($data), which cannot be forced"
    }
    incr registers
    if {$data ni $data_nets} {
        lappend data_nets $data
    }
    lappend loaded [list $name [lsearch -exact $data_nets $data]]
    foreach pin {RESET_B SET_B DE} {
        if {[dict exists $pins $pin] && [dict get $pins $pin] ni $held_nets} {
            lappend held_nets [dict get $pins $pin]
        }
    }
}
if {$cells == 0 || $registers == 0} {
    error "no cells or no registers found in $gates"
}
foreach net $held_nets {
    if {$net in $data_nets} {
        error "net $net is both a D input and a set, reset or enable input"
    }
}

# START-STATE LOADER
# Every flop model of the kit names its UDP output buf_Q, which shows the
# state that a pulse has clocked in while the output nets are still forced.
set forces {}
set releases {}
set comparisons {}
# Icarus takes a force from a variable only once, with a warning, so each value
# is forced as a constant.
foreach net $data_nets {
    set bit [lsearch -exact $data_nets $net]
    lappend forces "    case (start_state\[$bit\])
      1'b0: force dut.$net = 1'b0;
      1'b1: force dut.$net = 1'b1;
      default: force dut.$net = 1'bx;
    endcase"
    lappend releases "    release dut.$net;"
}
foreach net $held_nets {
    lappend forces "    force dut.$net = 1'b1;"
    lappend releases "    release dut.$net;"
}
foreach register $loaded {
    lassign $register name bit
    lappend comparisons "    if (dut.$name.buf_Q !== start_state\[$bit\]) count++;"
}
write_text [file join $dir lapis_seq_flops.svh] "localparam int STATE_BITS = [llength $data_nets];
logic \[STATE_BITS-1:0\] start_state;

task automatic hold_flop_inputs();
[join $forces \n]
endtask

task automatic free_flop_inputs();
[join $releases \n]
endtask

function automatic int misloaded_registers();
    int count = 0;
[join $comparisons \n]
    return count;
endfunction
"

# SIMULATION
set models [file join $kit verilog]
set program [file join $dir reset_tb.vvp]
set started [clock milliseconds]
run_logged [file join $dir iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $dir -o $program \
    [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $gates \
    [file join $root tests seq lapis_seq_reset_tb.sv]
set log [file join $dir reset_tb.log]
run_logged $log vvp -n $program
puts "simulation took [expr {([clock milliseconds] - $started) / 1000.0}] s"

set text [read_text $log]
if {![regexp {(?n)^summary trials (\d+) unknown (\d+) wrong (\d+) calibration (\d+)$} $text -> \
          trials unknown wrong calibration]} {
    puts stderr [string range $text end-3000 end]
    error "no summary in $log"
}
foreach line [regexp -all -inline -line {^trial .*$} $text] {
    puts [string map {= :} $line]
}

# FIGURES
bench::figure unknown_outputs $unknown %d
bench::figure wrong_levels $wrong %d
bench::figure calibration_failures $calibration %d
bench::figure trials $trials %d
bench::figure cells $cells %d
bench::figure registers $registers %d
