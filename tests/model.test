package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts filter.tcl]
source [file join $root scripts model.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc cosine_record {count fs f amplitude phase} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {$amplitude * cos(2.0 * acos(-1.0) * $f * $n / $fs + $phase)}]
    }
    return $record
}

set fs 20000.0
set cases [file join [file dirname [file normalize [info script]]] cases]

# COHERENT DFT
test coherent-amplitude {a 1,020 Hz tone of 0.3 V in 1,000 samples reads 0.3 V at any phase} -match near -body {
    set worst 0.0
    foreach phase {0.0 0.7 1.5708 3.0} {
        set a [model::coherent_tone [cosine_record 1000 $fs 1020.0 0.3 $phase] $fs 1020.0]
        set worst [expr {max($worst, abs($a - 0.3))}]
    }
    set worst
} -result {0.0 1e-12}

test coherent-half {half the amplitude reads half, so a factor of two is caught} -match near -body {
    expr {[model::coherent_tone [cosine_record 1000 $fs 1020.0 0.1 0.2] $fs 1020.0]
          / [model::coherent_tone [cosine_record 1000 $fs 1020.0 0.2 0.2] $fs 1020.0]}
} -result {0.5 1e-12}

test coherent-neighbour {a tone 20 Hz away and a DC level leave the bin empty} -match near -body {
    set record [lmap x [cosine_record 1000 $fs 1040.0 0.5 0.3] {expr {$x + 0.7}}]
    model::coherent_tone $record $fs 1020.0
} -result {0.0 1e-12}

test coherent-not-whole {a record without whole periods of the tone is refused} -body {
    model::coherent_tone [cosine_record 1000 $fs 1010.0 0.3 0.0] $fs 1010.0
} -returnCodes error -match glob -result {*no whole number of periods*}

test coherent-nyquist {a tone at half the sample rate is refused} -body {
    model::coherent_tone [cosine_record 1000 $fs 10000.0 0.3 0.0] $fs 10000.0
} -returnCodes error -match glob -result {*half the sample rate*}

test coherent-garbled {a sample that is not a number fails} -body {
    model::coherent_tone [lreplace [cosine_record 1000 $fs 1020.0 0.3 0.0] 5 5 nan] $fs 1020.0
} -returnCodes error -match glob -result {*not a number*}

# THD
test thd-known {harmonics 2 and 3 at -40 and -50 dBc give -39.586 dBc} -match near -body {
    set a [cosine_record 2000 $fs 30.0 0.6 0.1]
    set b [cosine_record 2000 $fs 60.0 0.006 1.0]
    set c [cosine_record 2000 $fs 90.0 0.0018973666 2.0]
    model::thd_dbc [lmap x $a y $b z $c {expr {$x + $y + $z}}] $fs 30.0
} -result {-39.586 0.001}

test thd-sixth-excluded {a sixth harmonic lies outside harmonics 2 to 5} -match near -body {
    set a [cosine_record 2000 $fs 30.0 0.6 0.1]
    set b [cosine_record 2000 $fs 120.0 0.006 0.4]
    set c [cosine_record 2000 $fs 180.0 0.06 0.4]
    model::thd_dbc [lmap x $a y $b z $c {expr {$x + $y + $z}}] $fs 30.0
} -result {-40.0 0.001}

test thd-garbled {a missing sample fails} -body {
    model::thd_dbc [lreplace [cosine_record 2000 $fs 30.0 0.6 0.1] 10 10 {}] $fs 30.0
} -returnCodes error -match glob -result {*not a number*}

# RIPPLE
test ripple-order {ripple is the largest less the least, in either order} -body {
    list [model::ripple_db {-0.01 0.12 -0.2 0.05}] [model::ripple_db {0.05 -0.2 0.12 -0.01}]
} -result {0.32 0.32}

test ripple-garbled {a gain that is not a number fails} -body {
    model::ripple_db {0.1 abc 0.2}
} -returnCodes error -match glob -result {*not a number*}

# OTA TABLE
# Input = 1 mV offset + v / 1000, with the gain falling to 5 beyond 1.2 V.
proc sweep {} {
    set rows {}
    for {set k -16} {$k <= 16} {incr k} {
        set v [expr {0.1 * $k}]
        set u [expr {1e-3 + $v / 1000.0}]
        if {abs($v) > 1.2} {
            set u [expr {$u + ($v > 0 ? 1 : -1) * (abs($v) - 1.2) / 5.0}]
        }
        lappend rows [list $v $u]
    }
    return $rows
}

test ota-table {offset, gain and swing of a known sweep, in any row order} -body {
    lassign [model::ota_table [lreverse [sweep]]] levels gains offset
    list [format %.4f $offset] [format %.2f [lindex $levels 0]] [format %.2f [lindex $levels end]] \
        [format %.1f [lindex $gains 0]] [format %.1f [lindex $gains 12]] [llength $levels]
} -result {0.0010 -1.20 1.20 1000.0 1000.0 25}

test ota-table-no-zero {a sweep without a zero-output point fails} -body {
    model::ota_table [lrange [sweep] 17 end]
} -returnCodes error -match glob -result {*no inner point at zero*}

test ota-table-garbled {a sweep value that is not a number fails} -body {
    model::ota_table [lreplace [sweep] 3 3 {-1.3 x}]
} -returnCodes error -match glob -result {*not a number*}

# TRIM
test trim-nearest {a raw offset of 1.0 mV with 0.3 mV steps leaves 0.1 mV, in both signs} -body {
    lmap pair [list [model::trimmed_offset 1.0e-3 0.3e-3] [model::trimmed_offset -1.0e-3 0.3e-3] \
        [model::trimmed_offset 1.0e-3 -0.3e-3]] {
        format {%.4f %d} [expr {1e3 * [lindex $pair 0]}] [lindex $pair 1]
    }
} -result {{0.1000 -3} {-0.1000 3} {0.1000 3}}

test trim-range {beyond the DAC's range the code stops at its end} -body {
    lindex [model::trimmed_offset 10.0e-3 0.3e-3] 1
} -result -16

# UNITS
test units-schematic {unit counts of a schematic, halves averaged} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_schematic]
} -result {ca 20.0 cb 30.0 k1 3.0 k2 4.0 k3 2.0 k4 6.0 k5 5.0 k6 7.5}

test units-extracted {the same counts from an extraction's transistors and plate nets} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_extracted]
} -result {ca 20.0 cb 30.0 k1 3.0 k2 4.0 k3 2.0 k4 6.0 k5 5.0 k6 7.5}

test units-stray {a unit of no known kind fails} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_stray]
} -returnCodes error -match glob -result {*no known kind*}

test units-garbled {a unit count that is not a whole number fails} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_garbled]
} -returnCodes error -match glob -result {*not a whole number*}

test units-cut {a subcircuit without its end fails} -body {
    model::subcircuit [file join $cases bq_units.spice] bq_cut
} -returnCodes error -match glob -result {*no complete subcircuit*}

test units-missing {a missing netlist fails} -body {
    model::subcircuit [file join $cases no_such.spice] bq_schematic
} -returnCodes error -match glob -result {*no netlist*}

# MODEL AGAINST THE SECTION EQUATIONS
# With a gain of 1e9 the model must follow the ideal difference equations of
# scripts/filter.tcl, and an offset inside a section must reach the output as the
# charge balance of its first integrator sets.
set units1 {ca 219 cb 219 k1 7 k2 7 k3 4 k4 14 k5 10 k6 9}
set units2 {ca 258 cb 258 k1 10 k2 10 k3 2 k4 29 k5 7 k6 27}
set work [makeDirectory model_work]

test model-ideal {the model with an ideal OTA follows the section equations} -match near -body {
    set parameters [file join $work ideal.txt]
    model::write_parameters $parameters $units1 $units2 {0 0 0 0} {-1.5 1.5} {1e9 1e9}
    set input [model::tone_record 1020.0 0.4 0.0 1500 $fs]
    lassign [model::run $parameters [list $input] $work] outputs
    set s1 [filter::units_coefficients {ca 219 cb 219 n1 7 n5 10 n3 4 n4 14 n6 9}]
    set s2 [filter::units_coefficients {ca 258 cb 258 n1 10 n5 7 n3 2 n4 29 n6 27}]
    set ideal [filter::simulate [list $s1 $s2] $input]
    set worst 0.0
    foreach a [lrange [lindex $outputs 0] 1 end] b [lrange $ideal 1 end] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    set worst
} -result {0.0 1e-7}

test model-offset {offsets of the last section's OTAs reach the output as 1 + K1/K5 and as nothing} -match near -body {
    set parameters [file join $work offset.txt]
    model::write_parameters $parameters $units1 $units2 {0 0 1e-3 0} {-1.5 1.5} {1e9 1e9}
    lassign [model::run $parameters [list [lrepeat 3000 0.0]] $work] outputs
    set first [expr {abs([lindex $outputs 0 end]) * 1e3}]
    model::write_parameters $parameters $units1 $units2 {0 0 0 1e-3} {-1.5 1.5} {1e9 1e9}
    lassign [model::run $parameters [list [lrepeat 3000 0.0]] $work] outputs
    expr {$first + abs([lindex $outputs 0 end]) * 1e3}
} -result {2.4286 0.0005}

test model-clip {an input beyond the swing clips the outputs at the table's ends} -body {
    set parameters [file join $work clip.txt]
    model::write_parameters $parameters $units1 $units2 {0 0 0 0} {-0.5 0.5} {1e4 1e4}
    lassign [model::run $parameters [list [lrepeat 2000 2.0]] $work] outputs report
    list [format %.3f [lindex $outputs 0 end]] [regexp {clipped = [1-9]} $report]
} -result {0.500 1}

test model-garbled-input {a garbled input line stops the model} -body {
    set parameters [file join $work ideal.txt]
    model::run $parameters [list {0.1 0.2 abc}] $work
} -returnCodes error -match glob -result {*unreadable*}

removeDirectory model_work
cleanupTests
