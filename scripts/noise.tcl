namespace eval noise {
    variable k_boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
}

# CHARGE TRANSFERS
# Noise enters a section as charge on an integrating capacitor, once a clock
# cycle. Normalised to that capacitor it is a voltage sequence q[n], which
# reaches the section output through
#   first integrator:  T_a(z) = -K4 / D(z)
#   second integrator: T_b(z) = (1 - z^-1) / D(z)
#   D(z) = (1 - z^-1)(1 + K6 - z^-1) + K4 K5 z^-1
proc noise::transfer {coeffs integrator f fs} {
    variable pi
    dict with coeffs {}
    set theta [expr {2.0 * $pi * $f / $fs}]
    set zi [list [expr {cos($theta)}] [expr {-sin($theta)}]]
    set one_minus [filter::csub {1.0 0.0} $zi]
    set d [filter::cadd [filter::cmul $one_minus [filter::csub [list [expr {1.0 + $k6}] 0.0] $zi]] \
        [filter::cscale $zi [expr {$k4 * $k5}]]]
    switch -- $integrator {
        a {set n [list [expr {-$k4}] 0.0]}
        b {set n $one_minus}
        default {error "integrator is a or b, not '$integrator'"}
    }
    filter::cabs [filter::cdiv $n $d]
}

# Output power in f1..f2 of a sequence injected once a cycle into one
# integrator of section index, and carried by every later section. density is
# a command prefix that gives the sequence's one-sided density (V^2/Hz) at f.
proc noise::inband {sections index integrator density f1 f2 fs} {
    integrate [list noise::inband_integrand $sections $index $integrator $density] $f1 $f2 $fs
}

# Integral of a density from f1 to f2, trapezoids on a logarithmic grid.
# command is called with f and fs appended.
proc noise::integrate {command f1 f2 fs {points 400}} {
    if {$f1 <= 0.0 || $f2 <= $f1} {
        error "integration band $f1 to $f2 Hz is empty"
    }
    set total 0.0
    set step [expr {pow($f2 / double($f1), 1.0 / $points)}]
    set f $f1
    set last [{*}$command $f $fs]
    for {set i 0} {$i < $points} {incr i} {
        set next [expr {$i == $points - 1 ? double($f2) : $f * $step}]
        set value [{*}$command $next $fs]
        set total [expr {$total + 0.5 * ($last + $value) * ($next - $f)}]
        set f $next
        set last $value
    }
    return $total
}

proc noise::inband_integrand {sections index integrator density f fs} {
    variable pi
    set gain [transfer [lindex $sections $index] $integrator $f $fs]
    foreach coeffs [lrange $sections [expr {$index + 1}] end] {
        set h [lindex [filter::section_response $coeffs [expr {2.0 * $pi * $f / $fs}]] 0]
        set gain [expr {$gain * [filter::cabs $h]}]
    }
    expr {$gain * $gain * [{*}$density $f $fs]}
}

# A white sequence of the given variance a sample, spread over 0 to fs/2.
proc noise::white {variance f fs} {
    expr {2.0 * $variance / $fs}
}

# SOURCES

# Variance a cycle, as a voltage on the integrating capacitor, that a switched
# capacitor leaves there: kT/C charge at the end of each of its two phases.
proc noise::ktc_variance {c_switched c_integrating kelvin} {
    variable k_boltzmann
    if {$c_switched <= 0.0 || $c_integrating <= 0.0 || $kelvin <= 0.0} {
        error "kT/C needs positive capacitances and temperature"
    }
    expr {2.0 * $k_boltzmann * $kelvin * $c_switched / ($c_integrating * $c_integrating)}
}

# Input-referred white noise of an OTA, sampled at the end of its integrating
# phase through the closed-loop bandwidth f_loop (single pole, noise bandwidth
# pi/2 f_loop).
proc noise::ota_sampled_variance {white_density f_loop} {
    variable pi
    if {$white_density < 0.0 || $f_loop <= 0.0} {
        error "OTA sampled noise needs a density and a positive bandwidth"
    }
    expr {$white_density * $pi / 2.0 * $f_loop}
}

# TOTALS

# Root of the sum of the powers in a list of {name power} pairs.
proc noise::rms_sum {sources} {
    if {![llength $sources]} {
        error "noise sum of no sources"
    }
    set total 0.0
    foreach source $sources {
        if {[llength $source] != 2} {
            error "noise source '$source' is not a name and a power"
        }
        lassign $source name power
        if {![measure::is_number $power] || $power < 0.0} {
            error "noise source $name has power '$power'"
        }
        set total [expr {$total + $power}]
    }
    expr {sqrt($total)}
}

# Dynamic range in dB of a full-scale sine of the given peak amplitude against
# an rms noise.
proc noise::dynamic_range {peak noise_rms} {
    if {$noise_rms <= 0.0 || $peak <= 0.0} {
        error "dynamic range needs positive full scale and noise"
    }
    expr {20.0 * log10($peak / sqrt(2.0) / $noise_rms)}
}
