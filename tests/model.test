package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts filter.tcl]
source [file join $root scripts model.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

customMatch nearpair {apply {{expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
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
test units-schematic {unit counts of a schematic} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_schematic]
} -result {ca 20.0 cb 30.0 k1 3.0 k2 4.0 k3 2.0 k4 6.0 k5 5.0 k6 8.0}

test units-extracted {the same counts from an extraction, with mf, a plate of six units and an OTA's own capacitors} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_extracted]
} -result {ca 20.0 cb 30.0 k1 3.0 k2 4.0 k3 2.0 k4 6.0 k5 5.0 k6 8.0}

test units-cells {the cells of both biquads read as their comments give them} -body {
    list [model::units [model::subcircuit [file join $root cells lapis_bq1.spice] lapis_bq1]] \
        [model::units [model::subcircuit [file join $root cells lapis_bq2.spice] lapis_bq2]]
} -result {{ca 219.0 cb 219.0 k1 7.0 k2 7.0 k3 4.0 k4 14.0 k5 10.0 k6 9.0} {ca 258.0 cb 258.0 k1 10.0 k2 10.0 k3 2.0 k4 29.0 k5 7.0 k6 27.0}}

test units-remainder {a capacitor of 10.48 units on the filter's nets fails} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_remainder]
} -returnCodes error -match glob -result {*10.4789 units, not a whole number*}

test units-wide {a unit 10 nm wider than the others fails} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_wide]
} -returnCodes error -match glob -result {*1.0021 units, not a whole number*}

test units-halves {halves of K6 that differ by a unit fail} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_halves]
} -returnCodes error -match glob -result {*halves of k6 differ: 7 and 8*}

test units-mf {an mf other than the unit count fails} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_mf]
} -returnCodes error -match glob -result {*mf=1 differs from the capacitor's 20 units*}

test units-mult {m and mult that differ fail} -body {
    model::units [model::subcircuit [file join $cases bq_units.spice] bq_mult]
} -returnCodes error -match glob -result {*m and mult differ*}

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

# PARAMETER FILE
set units1 {ca 219 cb 219 k1 7 k2 7 k3 4 k4 14 k5 10 k6 9}
set units2 {ca 258 cb 258 k1 10 k2 10 k3 2 k4 29 k5 7 k6 27}
set work [makeDirectory model_work]

test parameters-round-trip {a parameter file reads back as it was written, unset coefficients zero} -body {
    set path [file join $work round_trip.txt]
    model::write_parameters $path $units1 $units2 {1e-4 0 -2e-4 0} {-1.2 0.0 1.2} {900 1000 900} {{a3 -0.02} {a2 0.001 a5 3}}
    set values [model::read_parameters $path]
    list [dict get $values units2] [dict get $values offsets] [dict get $values transfer] [dict get $values levels]
} -result {{ca 258 cb 258 k1 10 k2 10 k3 2 k4 29 k5 7 k6 27} {1e-4 0 -2e-4 0} {{a2 0.0 a3 -0.02 a4 0.0 a5 0.0} {a2 0.001 a3 0.0 a4 0.0 a5 3}} {-1.2 0.0 1.2}}

test parameters-cut {a parameter file cut inside its table fails} -body {
    set path [file join $work cut.txt]
    model::write_parameters $path $units1 $units2 {0 0 0 0} {-1.5 0.0 1.5} {1e9 1e9 1e9}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-6]
    close $channel
    model::read_parameters $path
} -returnCodes error -match glob -result {*table values for 3 points*}

test transfer-unknown {a coefficient other than a2 to a5 fails} -body {
    model::write_parameters [file join $work bad.txt] $units1 $units2 {0 0 0 0} {-1.5 1.5} {1e9 1e9} {{a6 0.1} {}}
} -returnCodes error -match glob -result {*none of a2 a3 a4 a5*}

test transfer-garbled {a coefficient that is not a number fails} -body {
    model::write_parameters [file join $work bad.txt] $units1 $units2 {0 0 0 0} {-1.5 1.5} {1e9 1e9} {{} {a3 nan}}
} -returnCodes error -match glob -result {*not a number*}

test transfer-one-section {a transfer for one section only fails} -body {
    model::write_parameters [file join $work bad.txt] $units1 $units2 {0 0 0 0} {-1.5 1.5} {1e9 1e9} {{a3 0.1}}
} -returnCodes error -match glob -result {*two sections needed*}

# MODEL AGAINST THE CHARGE EQUATIONS
# With a gain of 1e9 the model must follow the ideal recursion of both phases in
# scripts/filter.tcl, whose phase-1 output reads 80.06 dB of attenuation at 1 kHz
# and 76.76 dB at 9,980 Hz on these units, where the phase-2 value reads 80.97 dB
# and 79.15 dB.
set s1 [filter::units_coefficients {ca 219 cb 219 n1 7 n5 10 n3 4 n4 14 n6 9}]
set s2 [filter::units_coefficients {ca 258 cb 258 n1 10 n5 7 n3 2 n4 29 n6 27}]
set ideal_parameters [file join $work ideal.txt]
model::write_parameters $ideal_parameters $units1 $units2 {0 0 0 0} {-1.5 1.5} {1e9 1e9}

test model-ideal {the model with an ideal OTA follows the recursion of both phases} -match near -body {
    set input [model::tone_record 1020.0 0.4 0.1 1500 $fs]
    lassign [model::run $ideal_parameters [list $input] $work] outputs report tables
    set worst 0.0
    foreach row [lindex $tables 0] cycle [filter::simulate_phases [list $s1 $s2] $input] {
        lassign $cycle y1 y2
        set worst [expr {max($worst, abs([lindex $row 0] - $y1), abs([lindex $row 2] - $y2))}]
    }
    set worst
} -result {0.0 1e-7}

# Attenuation as the model bench reads it: DC gain from +-0.2 V, tone from a
# coherent window after 1,000 cycles of settling.
proc model_atten {parameters f} {
    global fs work
    set records [list [model::level_record 0.2 2000] [model::level_record -0.2 2000] \
        [model::tone_record $f 0.4 0.0 2000 $fs]]
    lassign [model::run $parameters $records $work] outputs
    set windows [lmap output $outputs {lrange $output 1000 end}]
    set dc [expr {([measure::mean [lindex $windows 0]] - [measure::mean [lindex $windows 1]]) / 0.4}]
    expr {[measure::db $dc] - [measure::db [expr {[model::coherent_tone [lindex $windows 2] $fs $f] / 0.4}]]}
}

test model-phase1-1k {the model's output reads the phase-1 attenuation at 1 kHz, not the phase-2 one} -match near -body {
    model_atten $ideal_parameters 1000.0
} -result {80.06 0.05}

test model-phase1-9980 {the model's output reads the phase-1 attenuation at 9,980 Hz} -match near -body {
    model_atten $ideal_parameters 9980.0
} -result {76.76 0.05}

test model-phase1-response {the model's attenuation at 1 kHz agrees with the phase-1 response of the units} -match near -body {
    expr {[model_atten $ideal_parameters 1000.0] + [filter::phase1_cascade_db [list $s1 $s2] 1000.0 $fs]}
} -result {0.0 0.05}

# OFFSETS
# From the charge balance of the first integrator at DC, the offset Vos of its OTA
# (input at zero output) moves the section's output by +(1 + K1/K5) Vos: 1.7 mV for
# 1 mV in the first biquad, 2.4286 mV at the output after its gain of 10/7, and
# 2.4286 mV for 1 mV in the second. The second integrators' offsets reach no output.
proc offset_outputs {offsets} {
    global units1 units2 work
    set parameters [file join $work offset.txt]
    model::write_parameters $parameters $units1 $units2 $offsets {-1.5 1.5} {1e9 1e9}
    lassign [model::run $parameters [list [model::level_record 0.0 3000]] $work] outputs report tables
    lmap value [lrange [lindex $tables 0 end] 0 1] {format %.4f [expr {1e3 * $value}]}
}

test model-offset-first {+1 mV on the first OTA gives +1.7 mV after the first biquad and +2.4286 mV at the output} -body {
    offset_outputs {1e-3 0 0 0}
} -result {2.4286 1.7000}

test model-offset-third {+1 mV on the third OTA gives +2.4286 mV at the output} -body {
    lindex [offset_outputs {0 0 1e-3 0}] 0
} -result 2.4286

test model-offset-negative {-1 mV on the first OTA gives -2.4286 mV} -body {
    lindex [offset_outputs {-1e-3 0 0 0}] 0
} -result -2.4286

test model-offset-second-integrators {offsets of the second integrators' OTAs reach no output} -match nearpair -body {
    offset_outputs {0 1e-3 0 1e-3}
} -result {{0.0 1e-4} {0.0 1e-4}}

# STATIC TRANSFER
test transfer-zero {zero coefficients give the same samples as none} -body {
    set input [model::tone_record 1020.0 0.4 0.1 300 $fs]
    lassign [model::run $ideal_parameters [list $input] $work] plain
    lassign [model::run $ideal_parameters [list $input] $work {{a2 0 a3 0} {a4 0.0 a5 0}}] zero
    expr {$plain eq $zero}
} -result 1

# A staircase of DC levels, each held 1,500 cycles. a3 = 0.05 in the second section
# acts on the first section's output 0.7 x, so the output is x + 0.05 (0.7)^2 x^3.
test transfer-staircase {a3 in the second section gives the output x + a3 (7/10)^2 x^3} -match near -body {
    set levels {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6}
    set record {}
    foreach level $levels {
        lappend record {*}[model::level_record $level 1500]
    }
    lassign [model::run $ideal_parameters [list $record] $work {{} {a3 0.05}}] outputs
    set worst 0.0
    set k 1499
    foreach level $levels {
        set expected [expr {$level + 0.05 * 0.49 * $level ** 3}]
        set worst [expr {max($worst, abs([lindex $outputs 0 $k] - $expected))}]
        incr k 1500
    }
    set worst
} -result {0.0 1e-6}

# HD3 of a 30 Hz tone of 0.6 V peak with a3 = 0.01: a3 B^2 / 4 relative at the
# input of the section that holds it, B the tone there, then through the gains of
# the sections after it at 90 Hz against 30 Hz, from the phase-1 response.
proc hd3_expected {section a3 amplitude f} {
    global s1 s2 fs
    set theta [expr {2.0 * acos(-1.0) * $f / $fs}]
    set inputs [list [list $amplitude 0.0] [filter::cscale [filter::cexpj [expr {$theta / 2.0}]] $amplitude]]
    set harmonics {}
    set index 0
    foreach coeffs [list $s1 $s2] {
        if {$index == $section} {
            set harmonics [lmap x $inputs {
                filter::cscale [filter::cmul $x [filter::cmul $x $x]] [expr {$a3 / 4.0}]
            }]
        }
        set inputs [filter::phase_response $coeffs $theta {*}$inputs]
        if {[llength $harmonics]} {
            set harmonics [filter::phase_response $coeffs [expr {3.0 * $theta}] {*}$harmonics]
        }
        incr index
    }
    measure::db [expr {[filter::cabs [lindex $harmonics 0]] / [filter::cabs [lindex $inputs 0]]}]
}

proc hd3_model {transfer} {
    global ideal_parameters fs work
    lassign [model::run $ideal_parameters [list [model::tone_record 30.0 0.6 0.0 3000 $fs]] $work $transfer] outputs
    set window [lrange [lindex $outputs 0] 1000 end]
    measure::db [expr {[model::coherent_tone $window $fs 90.0] / [model::coherent_tone $window $fs 30.0]}]
}

test transfer-hd3-first {a3 = 0.01 in the first section gives -60.96 dBc at 0.6 V} -match nearpair -body {
    list [expr {[hd3_model {{a3 0.01} {}}] - [hd3_expected 0 0.01 0.6 30.0]}] [hd3_expected 0 0.01 0.6 30.0]
} -result {{0.0 0.05} {-60.96 0.02}}

test transfer-hd3-second {a3 = 0.01 in the second section gives -68.22 dBc, the tone there 0.715 of the input} -match nearpair -body {
    list [expr {[hd3_model {{} {a3 0.01}}] - [hd3_expected 1 0.01 0.6 30.0]}] [hd3_expected 1 0.01 0.6 30.0]
} -result {{0.0 0.05} {-68.22 0.02}}

test model-clip {an input beyond the swing clips the outputs at the table's ends} -body {
    set parameters [file join $work clip.txt]
    model::write_parameters $parameters $units1 $units2 {0 0 0 0} {-0.5 0.5} {1e4 1e4}
    lassign [model::run $parameters [list [model::level_record 2.0 2000]] $work] outputs report
    list [format %.3f [lindex $outputs 0 end]] [regexp {clipped = [1-9]} $report]
} -result {0.500 1}

test model-garbled-input {a garbled input line stops the model} -body {
    model::run $ideal_parameters [list {{0.1 0.1} {0.2 abc}}] $work
} -returnCodes error -match glob -result {*unreadable*}

test model-long-input {an input line with a third input stops the model} -body {
    model::run $ideal_parameters [list {{0.1 0.1} {0.2 0.2 0.3}}] $work
} -returnCodes error -match glob -result {*runs on*}

test model-missing-parameters {a missing parameter file stops the model} -body {
    model::run [file join $work no_such.txt] [list [model::level_record 0.0 10]] $work
} -returnCodes error -match glob -result {*cannot read*}

removeDirectory model_work
cleanupTests
