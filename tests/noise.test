package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts filter.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts noise.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set fs 20000.0

# KT/C
test ktc-closed-form {1 pF switched onto 1 pF at 300 K leaves 2kT/C = 8.283e-9 V^2 a cycle} -match near -body {
    noise::ktc_variance 1e-12 1e-12 300.0
} -result {8.2839e-9 1e-12}

test ktc-scales {the variance grows with the switched capacitor and falls with the square of the integrating one} -match near -body {
    expr {[noise::ktc_variance 0.5e-12 2e-12 300.0] / [noise::ktc_variance 1e-12 1e-12 300.0]}
} -result {0.125 1e-12}

test ktc-inband-closed-form {one switched capacitor, unity transfer: 2kT/C times 99 Hz over fs/2 is 9.10 uV rms} -match near -body {
    set variance [noise::ktc_variance 1e-12 1e-12 300.0]
    expr {sqrt([noise::integrate [list noise::white $variance] 1.0 100.0 $fs])}
} -result {9.0565e-6 1e-9}

test ktc-refuses-zero {a zero capacitance fails} -body {
    noise::ktc_variance 0.0 1e-12 300.0
} -returnCodes error -match glob -result {*positive*}

# TRANSFERS
set section [dict create k1 0.032 k3 0.0183 k4 0.0639 k5 0.0457 k6 0.0411]

test transfer-a-dc {charge into the first integrator reaches the output as 1/K5 at low frequency} -match near -body {
    noise::transfer $section a 0.01 $fs
} -result {21.88 0.01}

test transfer-b-dc {charge into the second integrator does not reach the output at DC} -match near -body {
    noise::transfer $section b 0.001 $fs
} -result {0.0 1e-3}

test transfer-unknown {an unknown integrator fails} -body {
    noise::transfer $section c 10.0 $fs
} -returnCodes error -match glob -result {*a or b*}

# SUMS
test rms-sum {powers add, not amplitudes: 3 and 4 uV give 5 uV} -match near -body {
    noise::rms_sum {{one 9e-12} {two 16e-12}}
} -result {5e-6 1e-12}

test rms-sum-garbled {a source with no power fails} -body {
    noise::rms_sum {{one 9e-12} {two x}}
} -returnCodes error -match glob -result {*has power*}

test rms-sum-negative {a negative power fails} -body {
    noise::rms_sum {{one -9e-12}}
} -returnCodes error -match glob -result {*has power*}

test rms-sum-empty {no source fails} -body {
    noise::rms_sum {}
} -returnCodes error -match glob -result {*no sources*}

test dynamic-range {0.6 V peak against 42.4 uV rms is 80 dB} -match near -body {
    noise::dynamic_range 0.6 [expr {0.6 / sqrt(2.0) * 1e-4}]
} -result {80.0 1e-9}

test ota-sampled {density times pi/2 times the loop bandwidth} -match near -body {
    noise::ota_sampled_variance 1e-16 1e6
} -result {1.5708e-10 1e-14}

cleanupTests
