source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

set testbench [file join $bench::root tests seq lapis_seq_tb.sv]
set rtl [file join $bench::root rtl lapis_seq.sv]
set dir [bench::env DIR]
set seed 7

# NETLIST READING

# Lines of one subcircuit in lower case, comments dropped and continuations joined.
proc subcircuit {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        set line [string tolower [string trim $raw]]
        regsub {\s\$.*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set body {}
    set ports {}
    set found 0
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            if {$found} {
                error "$path defines $name twice"
            }
            set found 1
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $words
        }
    }
    if {!$found} {
        error "no .subckt $name in $path"
    }
    if {$inside} {
        error "no .ends after .subckt $name in $path"
    }
    return [list $ports $body]
}

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> value unit]} {
        error "'$text' is not a number"
    }
    if {$unit ne ""} {
        set value [expr {$value * [dict get $scales $unit]}]
    }
    return [expr {double($value)}]
}

# A MOSFET line of the kit (name, drain, gate, source, bulk, model, parameters) as a dictionary.
proc mosfet {words} {
    set line [join $words]
    if {[llength $words] < 6} {
        error "too few fields for a MOSFET: $line"
    }
    lassign $words name drain gate source bulk model
    if {![regexp {^sky130_fd_pr__([np])fet_} $model -> kind]} {
        error "no MOSFET model in: $line"
    }
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "'$word' is no parameter in: $line"
        }
        if {[catch {spice_number $value} number]} {
            error "$number in: $line"
        }
        dict set parameters $key $number
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key in: $line"
        }
    }
    dict create name $name drain $drain gate $gate source $source kind $kind model $model \
        parameters $parameters line $line
}

# Devices of the body with a terminal on the net, each read as a MOSFET. Instance lines put
# their nets ahead of their first parameter.
proc on_net {body net} {
    set devices {}
    foreach words $body {
        if {![string match {[xm]*} [lindex $words 0]]} {
            continue
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets $word
        }
        if {$net in [lrange $nets 0 end-1]} {
            lappend devices [mosfet $words]
        }
    }
    return $devices
}

proc other_end {device net} {
    if {[dict get $device drain] eq $net} {
        return [dict get $device source]
    }
    if {[dict get $device source] eq $net} {
        return [dict get $device drain]
    }
    return ""
}

# TRIM DAC
# Unit counts are m times the width over xd0's width, at xd0's length. A bit is inverted when
# its switch to fa takes the true trim bit, so that a set bit steers its units to fa.
lassign [subcircuit [bench::env NETLIST] lapis_ota] ports body
set weights {}
set inverted ""
set unit_width ""
for {set bit 0} {$bit < 5} {incr bit} {
    set lines [lsearch -all -inline -exact -index 0 $body xd$bit]
    if {[llength $lines] != 1} {
        error "lapis_ota has [llength $lines] devices named xd$bit"
    }
    set unit [mosfet [lindex $lines 0]]
    set parameters [dict get $unit parameters]
    set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1.0}]
    if {[dict exists $parameters mult] && [dict get $parameters mult] != $count} {
        error "m and mult differ in: [dict get $unit line]"
    }
    if {$bit == 0} {
        set unit_width [dict get $parameters w]
        set unit_length [dict get $parameters l]
        set unit_model [dict get $unit model]
    }
    if {[dict get $unit model] ne $unit_model || [dict get $parameters l] != $unit_length} {
        error "xd$bit is not of xd0's model and length: [dict get $unit line]"
    }
    set units [expr {$count * [dict get $parameters w] / $unit_width}]
    if {$units < 0.5 || abs($units - round($units)) > 1e-6} {
        error "xd$bit is not a whole number of units ($units): [dict get $unit line]"
    }
    lappend weights [expr {round($units)}]

    set tap [dict get $unit drain]
    set gates {}
    foreach device [on_net $body $tap] {
        if {[dict get $device name] eq "xd$bit"} {
            continue
        }
        set side [other_end $device $tap]
        if {$side ni {fa fb}} {
            error "xd$bit's drain $tap reaches neither fa nor fb through [dict get $device name]"
        }
        if {[dict exists $gates $side]} {
            error "xd$bit has two switches to $side"
        }
        dict set gates $side [dict get $device gate]
    }
    if {[dict size $gates] != 2} {
        error "xd$bit has no switch pair to fa and fb"
    }
    if {"t$bit" ni $ports} {
        error "lapis_ota has no port t$bit"
    }
    if {[dict get $gates fa] eq "t$bit" && [dict get $gates fb] ne "t$bit"} {
        set complement [dict get $gates fb]
        set inverted "1$inverted"
    } elseif {[dict get $gates fb] eq "t$bit" && [dict get $gates fa] ne "t$bit"} {
        set complement [dict get $gates fa]
        set inverted "0$inverted"
    } else {
        error "neither switch of xd$bit alone takes t$bit"
    }

    set inverter {}
    foreach device [on_net $body $complement] {
        if {[dict get $device gate] eq "t$bit" && [other_end $device $complement] ne ""} {
            lappend inverter [dict get $device kind]
        }
    }
    if {[lsort $inverter] ne {n p}} {
        error "$complement, the other switch gate of xd$bit, is not an inverter of t$bit"
    }
}
puts "trim DAC of lapis_ota: units [join $weights { }] for t0 to t4, inverted bits $inverted (t4 first)"

# SIMULATION
set program [file join $dir lapis_seq_tb.vvp]
set log [file join $dir lapis_seq_tb.log]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $program $testbench $rtl 2>@1} output]} {
    puts $output
    error "iverilog failed"
}
if {$output ne ""} {
    puts $output
}

set arguments [list +seed=$seed +inverted=$inverted]
foreach weight $weights bit {0 1 2 3 4} {
    lappend arguments +weight$bit=$weight
}
if {[catch {exec vvp -n $program {*}$arguments >& $log} message]} {
    if {[file exists $log]} {
        puts [exec tail -n 20 $log]
    }
    error "vvp failed: $message"
}

# SUMMARY
set channel [open $log r]
set lines [split [string trimright [read $channel]] \n]
close $channel
set echo "dac weights [join $weights { }], inverted $inverted, seed $seed"
if {$echo ni $lines} {
    error "the testbench did not report the DAC it was given ('$echo')"
}
foreach line $lines {
    if {[string match FAIL* $line]} {
        puts $line
    }
}
if {[llength [lsearch -all -regexp $lines {checks.*failed}]] != 1
    || ![regexp {^lapis_seq_tb: ([0-9]+) checks, ([0-9]+) failed$} [lindex $lines end] -> checks failures]} {
    error "no summary line at the end of $log"
}
if {$checks == 0 || $failures > $checks} {
    error "summary line out of range: [lindex $lines end]"
}
bench::figure cases $checks %d
bench::figure failures $failures %d
