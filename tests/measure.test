package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts filter.tcl]
source [file join $root scripts measure.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc tone_record {count fs f amplitude phase {offset 0.0}} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {$offset + $amplitude * cos(2.0 * acos(-1.0) * $f * $n / $fs + $phase)}]
    }
    return $record
}

set fs 20000.0
set cases [file join [file dirname [file normalize [info script]]] cases]

# DFT
test tone-amplitude {a 1 kHz tone of 0.25 V reads 0.25 V} -match near -body {
    lindex [measure::tone [tone_record 400 $fs 1000.0 0.25 0.3] $fs 1000.0] 0
} -result {0.25 1e-9}

test tone-not-doubled {half the amplitude reads half, so a factor of two is caught} -match near -body {
    set full [lindex [measure::tone [tone_record 400 $fs 1000.0 0.2 0.0] $fs 1000.0] 0]
    set half [lindex [measure::tone [tone_record 400 $fs 1000.0 0.1 0.0] $fs 1000.0] 0]
    expr {$full / $half}
} -result {2.0 1e-9}

test tone-ignores-dc {a large DC level does not leak into the tone bin} -match near -body {
    lindex [measure::tone [tone_record 400 $fs 1000.0 1e-4 0.0 0.5] $fs 1000.0] 0
} -result {1e-4 1e-10}

test tone-phase-sign {the phase keeps its sign} -match near -body {
    set a [lindex [measure::tone [tone_record 400 $fs 1000.0 0.1 0.5] $fs 1000.0] 1]
    set b [lindex [measure::tone [tone_record 400 $fs 1000.0 0.1 -0.5] $fs 1000.0] 1]
    expr {$a - $b}
} -result {1.0 1e-9}

test tone-other-bin {a 2 kHz tone does not show at 1 kHz} -match near -body {
    lindex [measure::tone [tone_record 400 $fs 2000.0 0.3 0.0] $fs 1000.0] 0
} -result {0.0 1e-12}

test tone-too-short {a record under two tone periods fails} -body {
    measure::tone [tone_record 30 $fs 1000.0 0.1 0.0] $fs 1000.0
} -returnCodes error -match glob -result {*fewer than two periods*}

test tone-garbled {a sample that is no number fails} -body {
    measure::tone [lreplace [tone_record 100 $fs 1000.0 0.1 0.0] 50 50 nan] $fs 1000.0
} -returnCodes error -match glob -result {*not a number*}

# IDEAL 80 DB RESPONSE RESTARTED AT SAMPLE 0
# The record of the attenuation bench: DC level and tone from sample 0, window
# of 100 samples from sample 300.
foreach {name phase level} [list sine [expr {-acos(-1.0) / 2.0}] 0.1 cosine 0.0 -0.1] {
    test ideal-80dB-$name "ideal inverse-Chebyshev at 1 kHz, tone and DC level from sample 0 ($name), reads 80 dB" -match near -body {
        set omega_s [filter::prewarp 1000.0 $fs]
        lassign [filter::inverse_chebyshev 4 $omega_s 80.0] poles zeros
        set targets [filter::pair_sections [lmap p $poles {filter::bilinear $p $fs}] [lmap z $zeros {filter::bilinear $z $fs}]]
        set sections [list [filter::section_coefficients {*}[lindex $targets 0] 0.7 0.05] \
                           [filter::section_coefficients {*}[lindex $targets 1] [expr {1.0 / 0.7}] 0.05]]
        set output [filter::simulate $sections [tone_record 400 $fs 1000.0 0.4 $phase $level]]
        lassign [measure::tone [lrange $output 300 end] $fs 1000.0] amplitude
        expr {-[measure::db [expr {$amplitude / 0.4}]]}
    } -result {80.0 0.5}
}

# MEAN AND SAMPLING
test mean-last {mean of the last samples} -body {
    measure::mean {9.0 1.0 2.0 3.0} 3
} -result 2.0

test mean-too-many {mean of more samples than the record holds fails} -body {
    measure::mean {1.0 2.0} 3
} -returnCodes error -match glob -result {*asked from a record of 2*}

test sample-interpolates {samples between time points are interpolated} -body {
    measure::sample {0.0 1.0 2.0} {0.0 10.0 30.0} {0.5 1.5 2.0}
} -result {5.0 20.0 30.0}

test sample-outside {an instant after the record fails} -body {
    measure::sample {0.0 1.0} {0.0 1.0} {1.5}
} -returnCodes error -match glob -result {*outside the record*}

# TIME AVERAGE
test average-pulse {a 1 A pulse of a quarter period on uneven steps averages 0.25 A} -match near -body {
    measure::average {0.0 0.1 0.25 0.2500001 0.6 0.9 1.0} {1.0 1.0 1.0 0.0 0.0 0.0 0.0} 0.0 1.0
} -result {0.25 1e-6}

test average-sign {a negative current keeps its sign} -match near -body {
    measure::average {0.0 1.0 2.0} {-2.0 -2.0 -4.0} 0.0 1.0
} -result {-2.0 1e-12}

test average-interpolated-ends {ends between time points are interpolated} -match near -body {
    measure::average {0.0 1.0 2.0} {0.0 2.0 2.0} 0.5 1.5
} -result {1.75 1e-12}

test average-outside {an interval past the record fails} -body {
    measure::average {0.0 1.0} {1.0 1.0} 0.0 2.0
} -returnCodes error -match glob -result {*outside the record*}

test average-empty {an empty interval fails} -body {
    measure::average {0.0 1.0} {1.0 1.0} 0.5 0.5
} -returnCodes error -match glob -result {*empty interval*}

test average-garbled {a garbled value fails} -body {
    measure::average {0.0 0.5 1.0} {1.0 nan 1.0} 0.0 1.0
} -returnCodes error -match glob -result {*not a number*}

# TABLES
test table-reads {a wrdata table of two columns reads back} -body {
    measure::column [measure::read_table [file join $cases wrdata_two_columns.txt] 2] 1
} -result {0.5 -0.25 1e-3}

test table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {no table at*}

test table-garbled {a row with a garbled number fails} -body {
    measure::read_table [file join $cases wrdata_garbled.txt] 2
} -returnCodes error -match glob -result {*is not a number}

test table-cut {a row cut short fails} -body {
    measure::read_table [file join $cases wrdata_cut.txt] 2
} -returnCodes error -match glob -result {*1 columns, expected 2}

test table-empty {an empty table fails} -body {
    measure::read_table [file join $cases wrdata_empty.txt] 2
} -returnCodes error -match glob -result {*holds no rows}

# STATIC LINEARITY
set levels {-0.6 -0.45 -0.3 -0.15 0.0 0.15 0.3 0.45 0.6}

test inl-line {points on a line have no INL, and the slope keeps its sign} -body {
    lassign [measure::inl $levels [lmap x $levels {expr {0.02 - 0.7 * $x}}]] inl slope
    list [expr {abs($inl) < 1e-12}] [format %.6f $slope]
} -result {1 -0.700000}

test inl-bow {a square-law bow on a 0.84 V span reads its known INL} -match near -body {
    # The bow is 4.444 mV at the ends. The line takes its mean over the levels,
    # 0.15 of 0.36, so the largest distance is 0.21/0.36 of 4.444 mV at the ends.
    lindex [measure::inl $levels [lmap x $levels {expr {0.7 * $x + 4.444e-3 * $x * $x / 0.36}}]] 0
} -result {0.0030861 2e-7}

test inl-double {twice the bow reads twice the INL} -match near -body {
    set one [lindex [measure::inl $levels [lmap x $levels {expr {0.7 * $x + 1e-3 * $x ** 2}}]] 0]
    set two [lindex [measure::inl $levels [lmap x $levels {expr {0.7 * $x + 2e-3 * $x ** 2}}]] 0]
    expr {$two / $one}
} -result {2.0 1e-9}

test inl-short {fewer than three points fail} -body {
    measure::inl {0.0 1.0} {0.0 1.0}
} -returnCodes error -match glob -result {*three or more points*}

test inl-unequal {unequal lists fail} -body {
    measure::inl {0.0 1.0 2.0} {0.0 1.0}
} -returnCodes error -match glob -result {*equal x and y lists*}

test inl-garbled {a garbled value fails} -body {
    measure::inl {0.0 1.0 2.0} {0.0 nan 2.0}
} -returnCodes error -match glob -result {*not a number*}

test inl-flat {a flat response fails} -body {
    measure::inl {0.0 1.0 2.0} {0.5 0.5 0.5}
} -returnCodes error -match glob -result {*no slope*}

# WORST PICK
test worst-max-both-orders {the largest of unequal values, in either order} -body {
    list [measure::worst max {1.5 3.25 2.0}] [measure::worst max {3.25 2.0 1.5}]
} -result {3.25 3.25}

test worst-min-both-orders {the least of unequal values, in either order} -body {
    list [measure::worst min {61.0 58.5 70.0}] [measure::worst min {70.0 58.5 61.0}]
} -result {58.5 58.5}

test worst-magnitude {a negative offset beyond the limit is the worst by magnitude} -body {
    list [measure::worst max {1.0 -6.0} -magnitude] [measure::worst max {-6.0 1.0} -magnitude]
} -result {6.0 6.0}

test worst-signed-would-hide {without -magnitude the signed pick hides -6 mV, which is why offsets take it} -body {
    measure::worst max {1.0 -6.0}
} -result 1.0

test worst-empty {no values fails} -body {
    measure::worst max {}
} -returnCodes error -match glob -result {worst of no values}

test worst-garbled {a garbled figure fails} -body {
    measure::worst min {60.0 n/a}
} -returnCodes error -match glob -result {*not a number}

test worst-nan {NaN is no figure} -body {
    measure::worst max {1.0 NaN}
} -returnCodes error -match glob -result {*not a number}

test worst-sense {an unknown sense fails} -body {
    measure::worst largest {1.0}
} -returnCodes error -match glob -result {*max or min*}

cleanupTests
