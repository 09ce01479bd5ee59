package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts filter.tcl]
source [file join $root scripts measure.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set fs 20000.0
set omega_s [filter::prewarp 1000.0 $fs]
lassign [filter::inverse_chebyshev 4 $omega_s 80.0] poles zeros
set targets [filter::pair_sections [lmap p $poles {filter::bilinear $p $fs}] [lmap z $zeros {filter::bilinear $z $fs}]]
set ideal [list [filter::section_coefficients {*}[lindex $targets 0] 0.7 0.05] \
               [filter::section_coefficients {*}[lindex $targets 1] [expr {1.0 / 0.7}] 0.05]]

# PROTOTYPE
test prewarp-1kHz {bilinear prewarp of 1 kHz at 20 kHz is 2 fs tan(pi/20)} -match near -body {
    filter::prewarp 1000.0 $fs
} -result {6335.4 0.1}

test zeros-first {inverse-Chebyshev zeros sit at omega_s / cos((2k-1) pi / 2N)} -match near -body {
    expr {[lindex $zeros 0 1] / $omega_s}
} -result {1.082392 1e-6}

test pairing-high-q-first {the pole nearest the unit circle pairs with the 1081 Hz zero} -match near -body {
    lassign [lindex $targets 0] r theta phi
    expr {$phi * $fs / (2.0 * $filter::pi)}
} -result {1080.9 0.1}

test pole-radius {the high-Q pole radius is 0.9802} -match near -body {
    lindex $targets 0 0
} -result {0.98017 0.00001}

# CASCADE
test stopband-edge {the ideal cascade has exactly 80 dB at 1 kHz} -match near -body {
    filter::cascade_db $ideal 1000.0 $fs
} -result {-80.0 0.01}

test dc-unity {the ideal cascade has unity DC gain} -match near -body {
    filter::cascade_db $ideal 0.001 $fs
} -result {0.0 1e-6}

test droop-100 {passband droop at 100 Hz is 0.064 dB} -match near -body {
    filter::cascade_db $ideal 100.0 $fs
} -result {-0.064 0.002}

test units-dc-exact {integer K1/K5 pairs keep the DC gain at exactly one} -match near -body {
    set a [filter::units_coefficients {ca 219 cb 219 n1 7 n5 10 n3 4 n4 14 n6 9}]
    set b [filter::units_coefficients {ca 258 cb 258 n1 10 n5 7 n3 2 n4 29 n6 27}]
    filter::cascade_db [list $a $b] 0.001 $fs
} -result {0.0 1e-9}

test spread {spread is the largest over the smallest unit count} -body {
    filter::spread {ca 258 n3 2 n4 29}
} -result 129.0

test odd-order {an odd order is refused} -body {
    filter::inverse_chebyshev 3 $omega_s 80.0
} -returnCodes error -match glob -result {order must be even*}

# SAMPLE-BY-SAMPLE
test simulate-dc {a step settles to the DC gain of the sections} -match near -body {
    set out [filter::simulate $ideal [lrepeat 1500 0.1]]
    lindex $out end
} -result {0.1 1e-5}

test simulate-matches-response {the difference equations give the transfer function's gain at 100 Hz} -match near -body {
    set input {}
    for {set n 0} {$n < 1400} {incr n} {
        lappend input [expr {0.5 * sin(2.0 * $filter::pi * 100.0 * $n / $fs)}]
    }
    lassign [measure::tone [lrange [filter::simulate $ideal $input] 600 end] $fs 100.0] amplitude
    measure::db [expr {$amplitude / 0.5}]
} -result {-0.064 0.003}

# PHASE-1 OUTPUT
# The units of the cells, read at the end of phase 1 as the ADC reads them, and at
# the end of phase 2 in the form in which the coefficients were designed.
set units [list [filter::units_coefficients {ca 219 cb 219 n1 7 n5 10 n3 4 n4 14 n6 9}] \
               [filter::units_coefficients {ca 258 cb 258 n1 10 n5 7 n3 2 n4 29 n6 27}]]

test phase1-dc {the phase-1 output keeps the DC gain of one} -match near -body {
    filter::phase1_cascade_db $units 0.001 $fs
} -result {0.0 1e-6}

test phase1-1k {the phase-1 output of the units reads 80.06 dB of attenuation at 1 kHz} -match near -body {
    expr {-[filter::phase1_cascade_db $units 1000.0 $fs]}
} -result {80.06 0.01}

test phase1-9980 {the phase-1 output of the units reads 76.76 dB at 9,980 Hz} -match near -body {
    expr {-[filter::phase1_cascade_db $units 9980.0 $fs]}
} -result {76.76 0.01}

test phase2-known {the phase-2 form reads 80.97 and 79.15 dB at the same two tones} -body {
    lmap f {1000.0 9980.0} {format %.2f [expr {-[filter::cascade_db $units $f $fs]}]}
} -result {80.97 79.15}

test simulate-phases-dc {the phase recursion settles both outputs to the DC input} -match near -body {
    set out [filter::simulate_phases $units [lrepeat 2000 {0.1 0.1}]]
    expr {abs([lindex $out end 0] - 0.1) + abs([lindex $out end 1] - 0.1)}
} -result {0.0 1e-6}

test simulate-phases-matches-response {the phase recursion gives the phase-1 response at 1 kHz, 80.06 dB down} -match near -body {
    set cycles {}
    for {set n 0} {$n < 2400} {incr n} {
        lappend cycles [list [expr {0.5 * sin(2.0 * $filter::pi * 1000.0 * $n / $fs)}] \
            [expr {0.5 * sin(2.0 * $filter::pi * 1000.0 * ($n + 0.5) / $fs)}]]
    }
    set y1 [lmap cycle [lrange [filter::simulate_phases $units $cycles] 1200 end] {lindex $cycle 0}]
    lassign [measure::tone $y1 $fs 1000.0] amplitude
    expr {-[measure::db [expr {$amplitude / 0.5}]]}
} -result {80.06 0.02}

test simulate-phases-cleared {the first cycle gives zero, and the next follows the input's step through K3} -match near -body {
    set out [filter::simulate_phases [lrange $units 0 0] {{0.0 0.3} {0.5 0.5}}]
    expr {abs([lindex $out 0 0]) + abs([lindex $out 1 0] - 4.0 / 219.0 * 0.2)}
} -result {0.0 1e-12}

cleanupTests
