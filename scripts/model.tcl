source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable binary [file join $root build model lapis_model]
    variable kinds {ca cb k1 k2 k3 k4 k5 k6}
    variable unit_size 4.85          ;# um, side of one capacitor unit
    variable ota_instances {xa xb}   ;# OTA instances of a biquad
    variable least_gain 10.0         ;# incremental gain that ends the OTA's table
    variable trim_codes {-16 15}     ;# trim code range about mid-scale
}

# NETLIST

# The lines of one subcircuit in a SPICE file, continuation lines joined and
# comments dropped. A missing or unterminated subcircuit is an error.
proc model::subcircuit {path name} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return $body
        }
        lappend body $line
    }
    error "$path holds no complete subcircuit $name"
}

# An instance line as {name nodes model parameters}, parameters as a dict.
proc model::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string index $word 0] eq "\$"} {
            break
        }
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "positional '$word' after parameters in: $line"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "too few nodes in: $line"
    }
    list [lindex $words 0] [lrange $positional 0 end-1] [string tolower [lindex $positional end]] $parameters
}

# Capacitor units of each kind in a biquad's subcircuit, from its schematic or
# from an extraction, read by the way each capacitor is wired: CA and CB between a
# virtual ground and its integrator's output, K2 and K3 between the input and a
# virtual ground, and the switched ones by the nets their two plates are switched
# to. Every capacitor is counted by its area in units, and both halves of a kind
# must hold the same count. A capacitor that fits no kind, is not a whole number
# of units or leaves the halves unequal is an error, so a netlist that the
# reading does not understand cannot pass.
proc model::units {lines} {
    variable kinds
    set switches {}
    set capacitors {}
    foreach line $lines {
        set first [string tolower [string index $line 0]]
        if {$first eq "c" || $first eq "r" || $first eq "."} {
            continue
        }
        if {$first ne "x"} {
            error "unexpected element in the biquad: $line"
        }
        lassign [instance $line] name nodes model parameters
        set nodes [lmap node $nodes {string tolower $node}]
        switch -glob -- $model {
            lapis_tg {
                lassign $nodes a b gate
                lappend switches [list $a $b $gate]
            }
            sky130_fd_pr__nfet* - sky130_fd_pr__pfet* {
                lassign $nodes drain gate source
                lappend switches [list $drain $source $gate]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                if {[inside_ota [lrange $nodes 0 1]]} {
                    continue
                }
                lappend capacitors [list {*}[lrange $nodes 0 1] [capacitor_units $parameters $line] $line]
            }
            lapis_ota - default {
                continue
            }
        }
    }

    # Nets that each net is switched to, with the gate of the switch.
    set reach [dict create]
    foreach switch $switches {
        lassign $switch a b gate
        dict lappend reach $a [list $b $gate]
        dict lappend reach $b [list $a $gate]
    }

    set counts [dict create]
    foreach kind $kinds {
        dict set counts $kind {0 0}
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b count line
        if {$a eq "vss" && $b eq "vss"} {
            continue
        }
        lassign [unit_kind $a $b $reach] kind half
        if {$kind eq ""} {
            error "capacitor unit of no known kind: $line"
        }
        set pair [dict get $counts $kind]
        lset pair $half [expr {[lindex $pair $half] + $count}]
        dict set counts $kind $pair
    }
    set result [dict create]
    foreach kind $kinds {
        lassign [dict get $counts $kind] p n
        if {$p == 0 || $n == 0} {
            error "no units of $kind in one half ($p and $n)"
        }
        if {$p != $n} {
            error "the halves of $kind differ: $p and $n units"
        }
        dict set result $kind [expr {double($p)}]
    }
    return $result
}

# Units of one capacitor instance: its plate area w l times its count, over the
# area of one unit. m and mult must agree, and mf, where it is given, must equal
# the unit count, since the kit scales the capacitor's mismatch by it.
proc model::capacitor_units {parameters line} {
    variable unit_size
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![measure::is_number [dict get $parameters $key]]} {
            error "capacitor without a readable $key: $line"
        }
    }
    set counts {}
    foreach key {m mult} {
        if {[dict exists $parameters $key]} {
            set count [dict get $parameters $key]
            if {![string is integer -strict $count] || $count < 1} {
                error "unit count '$count' is not a whole number: $line"
            }
            lappend counts [expr {int($count)}]
        }
    }
    if {[llength [lsort -unique $counts]] > 1} {
        error "m and mult differ: $line"
    }
    set count [expr {[llength $counts] ? [lindex $counts 0] : 1}]
    set area [expr {[dict get $parameters w] * [dict get $parameters l] * $count / ($unit_size * $unit_size)}]
    set units [expr {round($area)}]
    if {$units < 1 || abs($area - $units) > 1e-3} {
        error "capacitor of [format %.4f $area] units, not a whole number of units: $line"
    }
    if {[dict exists $parameters mf]} {
        set mf [dict get $parameters mf]
        if {![string is integer -strict $mf] || $mf != $units} {
            error "mf=$mf differs from the capacitor's $units units: $line"
        }
    }
    return $units
}

# An extraction flattens the OTAs and names their inner nets after the instance
# (xa_cmc), so a capacitor on such a net is the OTA's own and not the filter's.
proc model::inside_ota {nets} {
    variable ota_instances
    foreach net $nets {
        foreach instance $ota_instances {
            if {[string match ${instance}_* $net]} {
                return 1
            }
        }
    }
    return 0
}

# Kind and half (0 for the half whose virtual grounds are gan and gbn) of one
# unit between nets a and b, or an empty kind.
proc model::unit_kind {a b reach} {
    set fixed {
        gan v1p ca 0   gap v1n ca 1
        gbn outp cb 0  gbp outn cb 1
        gan inn k2 0   gap inp k2 1
        gbn inn k3 0   gbp inp k3 1
    }
    foreach {top bottom kind half} $fixed {
        if {($a eq $top && $b eq $bottom) || ($b eq $top && $a eq $bottom)} {
            return [list $kind $half]
        }
    }
    foreach {right left} [list $a $b $b $a] {
        set ground ""
        foreach target [dict_get_list $reach $right] {
            if {[lindex $target 0] in {gan gap gbn gbp}} {
                set ground [lindex $target 0]
            }
        }
        if {$ground eq ""} {
            continue
        }
        set half [expr {$ground in {gan gbn} ? 0 : 1}]
        set first [expr {$ground in {gan gap}}]
        foreach target [dict_get_list $reach $left] {
            lassign $target net gate
            set phase [expr {[string match p1* $gate] ? 1 : ([string match p2* $gate] ? 2 : 0)}]
            if {$first && $net in {inp inn} && $phase == 2} {
                return [list k1 $half]
            }
            if {$first && $net in {outp outn} && $phase == 1} {
                return [list k5 $half]
            }
            if {!$first && $net in {v1p v1n} && $phase == 2} {
                return [list k4 $half]
            }
            if {!$first && $net in {outp outn} && $phase == 2} {
                return [list k6 $half]
            }
        }
    }
    return {"" 0}
}

proc model::dict_get_list {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

# OTA

# The OTA's gain table from a DC sweep of its differential output, rows of
# {output input}. The input needed at zero output is the raw offset. Each point's
# gain is the large-signal one, output over input less offset, so that v/A(v)
# is the virtual-ground error at that level; at zero output the slope of its two
# neighbours stands in. The table keeps the points about zero between which the
# incremental gain stays at least least_gain; its ends are the swing limits.
proc model::ota_table {rows} {
    variable least_gain
    if {[llength $rows] < 5} {
        error "OTA sweep of [llength $rows] points, five or more needed"
    }
    foreach row $rows {
        if {[llength $row] != 2} {
            error "OTA sweep row '$row' is not an output and an input"
        }
        foreach value $row {
            if {![measure::is_number $value]} {
                error "OTA sweep value '$value' is not a number"
            }
        }
    }
    set rows [lsort -real -index 0 $rows]
    set zero 0
    for {set k 0} {$k < [llength $rows]} {incr k} {
        if {abs([lindex $rows $k 0]) < abs([lindex $rows $zero 0])} {
            set zero $k
        }
    }
    if {$zero == 0 || $zero == [llength $rows] - 1 || abs([lindex $rows $zero 0]) > 1e-3} {
        error "OTA sweep has no inner point at zero output"
    }
    set offset [lindex $rows $zero 1]

    set low $zero
    while {$low > 0 && [slope [lindex $rows [expr {$low - 1}]] [lindex $rows $low]] >= $least_gain} {
        incr low -1
    }
    set high $zero
    while {$high < [llength $rows] - 1 && [slope [lindex $rows $high] [lindex $rows [expr {$high + 1}]]] >= $least_gain} {
        incr high
    }
    if {$high - $low < 2} {
        error "OTA gain reaches $least_gain over less than two steps of its sweep"
    }

    set levels {}
    set gains {}
    for {set k $low} {$k <= $high} {incr k} {
        lassign [lindex $rows $k] v u
        if {$k == $zero} {
            set gain [slope [lindex $rows [expr {$k - 1}]] [lindex $rows [expr {$k + 1}]]]
        } else {
            if {($u - $offset) * $v <= 0.0} {
                error "OTA input at $v V output does not lie on the output's side of the offset"
            }
            set gain [expr {$v / ($u - $offset)}]
        }
        lappend levels $v
        lappend gains $gain
    }
    list $levels $gains $offset
}

# Incremental gain between two rows {output input}; an input that does not rise
# with the output gives zero.
proc model::slope {a b} {
    lassign $a v1 u1
    lassign $b v2 u2
    if {$u2 - $u1 <= 0.0} {
        return 0.0
    }
    expr {($v2 - $v1) / ($u2 - $u1)}
}

# Input offset after calibration: the trim code nearest the null, within the
# DAC's range, times the trim step, plus the raw offset.
proc model::trimmed_offset {raw step} {
    variable trim_codes
    if {$step == 0.0} {
        error "trim step of zero"
    }
    lassign $trim_codes least most
    set code [expr {max($least, min($most, round(-$raw / $step)))}]
    list [expr {$raw + $code * $step}] $code
}

# RUNNING THE MODEL

# The parameter file of the model. The offsets are each OTA's input at zero
# output, as ota_results gives it. transfer sets each section's static transfer
# referred to its input, x + a2 x^2 + ... + a5 x^5, as a list of two dicts, one
# a section, of the coefficients that are not zero. An empty transfer is zero.
proc model::write_parameters {path units1 units2 offsets levels gains {transfer {}}} {
    variable kinds
    if {[llength $offsets] != 4} {
        error "four OTA offsets needed, [llength $offsets] given"
    }
    set coefficients [transfer_coefficients $transfer]
    set channel [open $path w]
    foreach units [list $units1 $units2] {
        puts $channel [join [lmap kind $kinds {dict get $units $kind}]]
    }
    puts $channel [join $offsets]
    foreach section $coefficients {
        puts $channel [join $section]
    }
    puts $channel [llength $levels]
    foreach v $levels g $gains {
        puts $channel "$v $g"
    }
    close $channel
}

# a2 to a5 of both sections from a transfer as write_parameters takes it.
proc model::transfer_coefficients {transfer} {
    if {![llength $transfer]} {
        set transfer {{} {}}
    }
    if {[llength $transfer] != 2} {
        error "a static transfer for each of the two sections needed, [llength $transfer] given"
    }
    lmap section $transfer {
        if {[llength $section] % 2} {
            error "static transfer '$section' is not a dict of coefficients"
        }
        dict for {key value} $section {
            if {$key ni {a2 a3 a4 a5}} {
                error "static transfer coefficient '$key' is none of a2 a3 a4 a5"
            }
            if {![measure::is_number $value]} {
                error "static transfer coefficient $key = '$value' is not a number"
            }
        }
        lmap key {a2 a3 a4 a5} {
            expr {[dict exists $section $key] ? [dict get $section $key] : 0.0}
        }
    }
}

# A parameter file as write_parameters writes it, back as a dict. A value that is
# not a number, a file cut short and anything after the table are errors.
proc model::read_parameters {path} {
    variable kinds
    if {![file readable $path]} {
        error "no model parameters at $path"
    }
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    foreach value $values {
        if {![measure::is_number $value]} {
            error "$path: '$value' is not a number"
        }
    }
    set needed [expr {16 + 4 + 8 + 1}]
    if {[llength $values] < $needed} {
        error "$path is cut short"
    }
    set points [lindex $values 28]
    if {![string is integer -strict $points] || [llength $values] != $needed + 2 * $points} {
        error "$path: [expr {[llength $values] - $needed}] table values for $points points"
    }
    set result [dict create]
    foreach name {units1 units2} start {0 8} {
        set units [dict create]
        foreach kind $kinds value [lrange $values $start [expr {$start + 7}]] {
            dict set units $kind $value
        }
        dict set result $name $units
    }
    dict set result offsets [lrange $values 16 19]
    set transfer {}
    foreach start {20 24} {
        set section [dict create]
        foreach key {a2 a3 a4 a5} value [lrange $values $start [expr {$start + 3}]] {
            dict set section $key $value
        }
        lappend transfer $section
    }
    dict set result transfer $transfer
    set table [lrange $values 29 end]
    dict set result levels [lmap {v g} $table {set v}]
    dict set result gains [lmap {v g} $table {set g}]
    return $result
}

# Run the model on records, each a list of clock cycles {x1 x2} of differential
# input at the ends of phase 1 and phase 2. The first cycle of a record is the
# last one under the calibration shorts, which open at its end with its x2 on the
# unswitched capacitors. A transfer given here replaces the file's. Returns one
# list of phase-1 output samples for each record (the ADC's samples, a zero for
# the first cycle), the model's report of its OTAs, and each record's rows of the
# model's output file: phase-1 output of the filter and of the first biquad, then
# their phase-2 outputs.
proc model::run {parameters records work {transfer {}}} {
    variable binary
    if {![file executable $binary]} {
        error "no model at $binary (make model)"
    }
    if {[llength $transfer]} {
        set values [read_parameters $parameters]
        set parameters [file join $work model_parameters_transfer.txt]
        write_parameters $parameters [dict get $values units1] [dict get $values units2] \
            [dict get $values offsets] [dict get $values levels] [dict get $values gains] $transfer
    }
    set input [file join $work model_input.txt]
    set output [file join $work model_output.txt]
    set channel [open $input w]
    set lengths {}
    foreach record $records {
        if {![llength $record]} {
            error "empty record for the model"
        }
        set flag 1
        foreach cycle $record {
            puts $channel "$flag $cycle"
            set flag 0
        }
        lappend lengths [llength $record]
    }
    close $channel
    set report [exec $binary +parameters=$parameters +input=$input +output=$output]
    set total [tcl::mathop::+ {*}$lengths]
    if {![regexp {samples = (\d+)} $report -> count] || $count != $total} {
        error "the model did not run all $total samples"
    }
    set rows [measure::read_table $output 4]
    set outputs {}
    set tables {}
    set start 0
    foreach length $lengths {
        set part [lrange $rows $start [expr {$start + $length - 1}]]
        lappend outputs [measure::column $part 0]
        lappend tables $part
        incr start $length
    }
    list $outputs $report $tables
}

# SIGNALS AND SPECTRA

# count clock cycles of offset + amplitude sin(2 pi f t), each as its input at
# the end of phase 1 (t = n / fs) and at the end of phase 2, half a period later.
proc model::tone_record {f amplitude offset count fs} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [list [expr {$offset + $amplitude * sin(2.0 * $pi * $f * $n / $fs)}] \
            [expr {$offset + $amplitude * sin(2.0 * $pi * $f * ($n + 0.5) / $fs)}]]
    }
    return $record
}

# count clock cycles of a constant input.
proc model::level_record {level count} {
    lrepeat $count [list $level $level]
}

# Peak amplitude of a tone in a record that holds a whole number of its
# periods, so that the tone, its harmonics and DC are orthogonal and no window
# is needed.
proc model::coherent_tone {samples fs f} {
    set count [llength $samples]
    set cycles [expr {$f * $count / double($fs)}]
    if {$count < 2 || abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        error "$count samples at $fs Hz hold no whole number of periods of $f Hz"
    }
    if {2 * round($cycles) >= $count} {
        error "$f Hz lies at or above half the sample rate"
    }
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x $samples {
        if {![measure::is_number $x]} {
            error "sample '$x' is not a number"
        }
        set phase [expr {2.0 * $pi * $f * $n / $fs}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
        incr n
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# Total harmonic distortion of harmonics 2 to last, in dB relative to the
# fundamental.
proc model::thd_dbc {samples fs f {last 5}} {
    set fundamental [coherent_tone $samples $fs $f]
    if {$fundamental <= 0.0} {
        error "no fundamental at $f Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $last} {incr k} {
        set power [expr {$power + [coherent_tone $samples $fs [expr {$k * $f}]] ** 2}]
    }
    if {$power <= 0.0} {
        return -400.0
    }
    expr {10.0 * log10($power / $fundamental ** 2)}
}

# Largest less least of a list of gains in dB.
proc model::ripple_db {gains} {
    if {[llength $gains] < 2} {
        error "ripple needs two or more gains"
    }
    foreach gain $gains {
        if {![measure::is_number $gain]} {
            error "gain '$gain' is not a number"
        }
    }
    expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}
}

# BLOCK SIMULATION

# A deck that sweeps one lapis_ota's differential output through a DC servo on
# its inputs, fed by lapis_bias at the corner's header, and reads its raw offset
# and the input shift of one trim step. The CMFB sense node sees only capacitors
# and switches, so its settled level is applied through 1 GOhm. The unused bias
# outputs are held at mid-supply.
proc model::ota_deck {path header netlist vdd table} {
    set channel [open $path w]
    puts $channel "* lapis_ota gain against output level
.include $header
.include $netlist

vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
vib2 ib2 0 {vdd/2}
vib3 ib3 0 {vdd/2}
vib4 ib4 0 {vdd/2}

* STATIC PHASES AND MID-SCALE TRIM
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdut vdd 0 inp inn outp outn ib1 vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0 lapis_ota

* SERVO
vtarget target 0 0
eservo servo 0 vol='10*(v(target)-v(outp)+v(outn))'
einp inp 0 vol='v(vcmi)+v(servo)/2'
einn inn 0 vol='v(vcmi)-v(servo)/2'
ecmfb cq 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(xdut.vbn)'
rcmfb cq xdut.cmc 1e9

.control
set num_threads=1
dc vtarget -2.0 2.0 0.05
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
wrdata $table vo vi
op
let raw = v(inp)-v(inn)
set raw = \"\$&raw\"
echo \"raw_offset_v = \$raw\"
alter vt0 dc=$vdd
op
let step = v(inp)-v(inn)-\$raw
echo \"trim_step_v = \$&step\"
.endc
.end"
    close $channel
}

# The gain table, raw offset and trim step from the deck's table and log.
proc model::ota_results {table log_text} {
    set rows [lmap row [measure::read_table $table 4] {list [lindex $row 1] [lindex $row 3]}]
    lassign [ota_table $rows] levels gains
    foreach name {raw_offset_v trim_step_v} {
        if {![regexp "(?n)^$name = (\\S+)\$" $log_text -> value] || ![measure::is_number $value]} {
            error "the OTA deck printed no $name"
        }
        set $name $value
    }
    list $levels $gains $raw_offset_v $trim_step_v
}

# BENCH SET-UP

# The model's parameter file for a bench at its corner: the OTA's gain table,
# trimmed offset and swing from the OTA deck, run here through bench::ngspice
# (the bench must have sourced scripts/bench.tcl), the first biquad's units from
# the netlist under test, drawn or schematic, and the second's from its cell.
proc model::prepare {work} {
    variable root
    set deck [file join $work ota_table.sp]
    set table [file join $work ota_table.txt]
    ota_deck $deck [bench::env HEADER] [bench::env NETLIST] [bench::vdd] $table
    lassign [bench::ngspice $deck] log analysis wall text
    lassign [ota_results $table $text] levels gains raw step
    lassign [trimmed_offset $raw $step] offset code
    set units1 [units [subcircuit [bench::env NETLIST] lapis_bq1]]
    set units2 [units [subcircuit [file join $root cells lapis_bq2.spice] lapis_bq2]]
    set parameters [file join $work model_parameters.txt]
    write_parameters $parameters $units1 $units2 [lrepeat 4 $offset] $levels $gains
    dict create parameters $parameters levels $levels gains $gains raw $raw step $step \
        code $code units1 $units1 units2 $units2
}
