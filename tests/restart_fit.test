package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# The pole pairs of the capacitor units, and the same poles moved by 1% in the
# s-plane (s = ln r + j theta scaled by 1.01 or 0.99), which is a 1% error in
# each pole's frequency and decay rate.
set unit_poles {{0.98006 0.04956} {0.95145 0.02061}}
proc moved {poles factor} {
    lmap pole $poles {
        lassign $pole radius angle
        list [expr {exp(log($radius) * $factor)}] [expr {$angle * $factor}]
    }
}

# A record of count samples, its first at sample first after the restart: a
# level, tones {f amplitude phase}, a drift a sample, and the ringing of each
# pole pair with cosine and sine weights {a b}.
proc restart_record {count first level tones poles ringing {drift 0.0}} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set x [expr {$level + $drift * ($n - $first)}]
        foreach tone $tones {
            lassign $tone f amplitude phase
            set x [expr {$x + $amplitude * cos(2.0 * $pi * $f * $n / 20000.0 + $phase)}]
        }
        foreach pole $poles weights $ringing {
            lassign $pole radius angle
            lassign $weights a b
            set x [expr {$x + $radius ** $n * ($a * cos($angle * $n) + $b * sin($angle * $n))}]
        }
        lappend record $x
    }
    return $record
}
set ringing {{-0.2 0.1} {0.15 -0.25}}

# NOISE
# A simulated record also holds what no term of the fit describes, a few
# microvolts of it. A fixed-seed uniform noise of 5 uV rms stands in for that,
# so that a fit whose terms nearly span each other shows its error.
proc noisy {record seed} {
    lmap x $record {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        expr {$x + 5e-6 * sqrt(3.0) * (2.0 * $seed / 2147483648.0 - 1.0)}
    }
}

# KNOWN ANSWERS
test fit-exact {level, tone and its phase read exactly on the fit's own poles} -body {
    set fit [measure::restart_fit [restart_record 160 10 0.2 {{1000.0 40e-6 0.7}} $unit_poles $ringing] \
        -poles $unit_poles -tones 1000.0 -fs 20000.0]
    lassign [measure::fitted_tone $fit 1000.0] amplitude phase
    # phase of a cosine at the record's first sample, 10 samples after the restart
    set expected [expr {fmod(0.7 + 2.0 * acos(-1.0) * 1000.0 * 10 / 20000.0, 2.0 * acos(-1.0))}]
    list [format %.9f [dict get $fit level]] [format %.9e $amplitude] [format %.6f [expr {fmod($phase + 4.0 * acos(-1.0), 2.0 * acos(-1.0))}]] \
        [format %.6f $expected]
} -result [list 0.200000000 4.000000000e-05 [format %.6f [expr {fmod(0.7 + acos(-1.0), 2.0 * acos(-1.0))}]] [format %.6f [expr {fmod(0.7 + acos(-1.0), 2.0 * acos(-1.0))}]]]

test fit-factor-of-two {a tone of twice the amplitude reads twice} -match near -body {
    set one [measure::restart_fit [restart_record 160 10 0.2 {{1000.0 40e-6 0.3}} $unit_poles $ringing] \
        -poles $unit_poles -tones 1000.0 -fs 20000.0]
    set two [measure::restart_fit [restart_record 160 10 0.2 {{1000.0 80e-6 0.3}} $unit_poles $ringing] \
        -poles $unit_poles -tones 1000.0 -fs 20000.0]
    expr {[lindex [measure::fitted_tone $two 1000.0] 0] / [lindex [measure::fitted_tone $one 1000.0] 0]}
} -result {2.0 1e-6}

test fit-level-sign {an offset keeps its sign, in both orders} -body {
    lmap level {0.4e-3 -0.4e-3} {
        format %.6f [expr {1e3 * [dict get [measure::restart_fit [restart_record 48 3 $level {} $unit_poles {{0.003 -0.001} {-0.002 0.001}}] \
            -poles $unit_poles] level]}]
    }
} -result {0.400000 -0.400000}

# POLES AWAY FROM THE FIT'S
# An 80 dB stop-band tone of 40 uV under 0.3 V of ringing, read from 160 samples
# that open 10 samples after the restart, as the attenuation bench reads it.
test fit-pole-error-stopband {1 kHz tone within 0.05 dB and level within 20 uV with the poles 1% away} -body {
    set worst_tone 0.0
    set worst_level 0.0
    foreach factor {1.01 0.99} {
        foreach phase {0.0 1.6 3.1 4.7} {
            set fit [measure::restart_fit [restart_record 160 10 0.2 [list [list 1000.0 40e-6 $phase]] [moved $unit_poles $factor] $ringing] \
                -poles $unit_poles -tones 1000.0 -fs 20000.0]
            set error [expr {abs(20.0 * log10([lindex [measure::fitted_tone $fit 1000.0] 0] / 40e-6))}]
            set worst_tone [expr {max($worst_tone, $error)}]
            set worst_level [expr {max($worst_level, abs([dict get $fit level] - 0.2))}]
        }
    }
    list [expr {$worst_tone < 0.05}] [expr {$worst_level < 20e-6}]
} -result {1 1}

test fit-without-pole-error-terms {without the first-order pole terms the same records miss by more than 1 dB} -body {
    set worst 0.0
    foreach phase {0.0 1.6 3.1 4.7} {
        set fit [measure::restart_fit [restart_record 160 10 0.2 [list [list 1000.0 40e-6 $phase]] [moved $unit_poles 1.01] $ringing] \
            -poles $unit_poles -tones 1000.0 -fs 20000.0 -pole_error 0]
        set worst [expr {max($worst, abs(20.0 * log10([lindex [measure::fitted_tone $fit 1000.0] 0] / 40e-6)))}]
    }
    expr {$worst > 1.0}
} -result 1

test fit-pole-error-passband {100 Hz gain within 0.002 dB from 300 samples opening 16 samples in, with 5 uV of noise} -body {
    set worst 0.0
    foreach factor {1.01 0.99} {
        foreach phase {0.0 1.6 3.1 4.7} {
            set fit [measure::restart_fit [noisy [restart_record 300 16 0.25 [list [list 100.0 0.28 $phase]] [moved $unit_poles $factor] $ringing] 99] \
                -poles $unit_poles -tones 100.0 -fs 20000.0]
            set gain [expr {20.0 * log10([lindex [measure::fitted_tone $fit 100.0] 0] / 0.28) - 20.0 * log10([dict get $fit level] / 0.25)}]
            set worst [expr {max($worst, abs($gain))}]
        }
    }
    expr {$worst < 0.002}
} -result 1

test fit-pole-error-offset {a 0.4 mV offset within 2 uV from 48 samples under 3 mV of ringing} -match near -body {
    set fit [measure::restart_fit [restart_record 48 3 0.4e-3 {} [moved $unit_poles 0.99] {{0.003 -0.001} {-0.002 0.001}}] \
        -poles $unit_poles]
    dict get $fit level
} -result {0.4e-3 2e-6}

test fit-pole-error-offset-plain {without the first-order pole terms, 0.4 mV within 25 uV from 48 samples under 4 mV of ringing} -body {
    set worst 0.0
    foreach factor {1.01 0.99} {
        foreach ringing {{{0.003 -0.001} {-0.002 0.001}} {{-0.004 0.002} {0.003 -0.002}}} {
            set fit [measure::restart_fit [restart_record 48 6 0.4e-3 {} [moved $unit_poles $factor] $ringing] \
                -poles $unit_poles -pole_error 0]
            set worst [expr {max($worst, abs([dict get $fit level] - 0.4e-3))}]
        }
    }
    expr {$worst < 25e-6}
} -result 1

test fit-pole-error-stopband-noise {with 5 uV of noise the 1 kHz tone stays within 0.5 dB} -body {
    set worst 0.0
    foreach factor {1.01 0.99} {
        foreach phase {0.0 1.6 3.1 4.7} {
            set fit [measure::restart_fit [noisy [restart_record 160 10 0.2 [list [list 1000.0 40e-6 $phase]] [moved $unit_poles $factor] $ringing] 777] \
                -poles $unit_poles -tones 1000.0 -fs 20000.0]
            set worst [expr {max($worst, abs(20.0 * log10([lindex [measure::fitted_tone $fit 1000.0] 0] / 40e-6)))}]
        }
    }
    expr {$worst < 0.5}
} -result 1

# HARMONICS AND DRIFT
# Harmonics 2 to 5 of 30 Hz lie near the angles of the pole pairs (66 and
# 158 Hz) and, over one tone period, a drift is nearly a sum of them. The
# distortion bench therefore reads 1,000 samples, one and a half tone periods,
# that open 200 samples after the restart. Over one period the terms nearly
# span each other, and the noise moves the harmonics by several dB.
set harmonics {{30.0 0.6 0.2} {60.0 34e-6 1.0} {90.0 42e-6 -2.0} {120.0 15e-6 0.5} {150.0 20e-6 3.0}}
proc harmonic_errors {factor count} {
    set record [noisy [restart_record $count 200 0.001 $::harmonics [moved $::unit_poles $factor] {{0.3 -0.1} {0.2 -0.25}} 2.5e-7] 12345]
    set fit [measure::restart_fit $record -poles $::unit_poles -tones {30.0 60.0 90.0 120.0 150.0} -fs 20000.0 -trend 1]
    set errors {}
    foreach tone [lrange $::harmonics 1 end] {
        lassign $tone f amplitude
        lappend errors [expr {abs(20.0 * log10([lindex [measure::fitted_tone $fit $f] 0] / $amplitude))}]
    }
    list [dict get $fit trend] [tcl::mathfunc::max {*}$errors]
}

test fit-harmonics-and-drift {harmonics near -85 dBc within 0.5 dB and the drift within 5% from 1,000 samples, poles 1% away, 5 uV of noise} -body {
    set results {}
    foreach factor {1.01 0.99} {
        lassign [harmonic_errors $factor 1000] trend worst
        lappend results [expr {$worst < 0.5}] [expr {abs($trend / 2.5e-7 - 1.0) < 0.05}]
    }
    return $results
} -result {1 1 1 1}

test fit-harmonics-one-period {from 667 samples, one tone period, the same records miss a harmonic by more than 3 dB} -body {
    lassign [harmonic_errors 1.01 667] trend worst
    expr {$worst > 3.0}
} -result 1

# BAD INPUT
test fit-short-record {a record shorter than twice the terms fails} -body {
    measure::restart_fit [restart_record 17 3 0.1 {} $unit_poles $ringing] -poles $unit_poles
} -returnCodes error -match glob -result {record of 17 samples is too short*}

test fit-garbled-sample {a sample that is no number fails} -body {
    measure::restart_fit [lreplace [restart_record 60 3 0.1 {} $unit_poles $ringing] 20 20 nan] -poles $unit_poles
} -returnCodes error -match glob -result {sample 'nan' is not a number}

test fit-empty-record {an empty record fails} -body {
    measure::restart_fit {} -poles $unit_poles
} -returnCodes error -match glob -result {record of 0 samples*}

test fit-pole-outside {a pole on or outside the unit circle fails} -body {
    measure::restart_fit [restart_record 60 3 0.1 {} $unit_poles $ringing] -poles {{1.0 0.05}}
} -returnCodes error -match glob -result {pole '1.0 0.05' is not*}

test fit-tone-at-nyquist {a tone at half the sample rate fails} -body {
    measure::restart_fit [restart_record 60 3 0.1 {} $unit_poles $ringing] -tones 10000.0 -fs 20000.0
} -returnCodes error -match glob -result {tone '10000.0' does not lie*}

test fit-unknown-option {an unknown option fails} -body {
    measure::restart_fit [restart_record 60 3 0.1 {} $unit_poles $ringing] -pole $unit_poles
} -returnCodes error -result {restart_fit has no option '-pole'}

test fit-missing-tone {asking for a tone the fit does not hold fails} -body {
    measure::fitted_tone [measure::restart_fit [restart_record 60 3 0.1 {} $unit_poles $ringing] -poles $unit_poles] 1000.0
} -returnCodes error -result {the fit holds no tone at 1000.0}

test fit-spanned-term {a pole pair given twice is spanned by the others and fails} -body {
    measure::restart_fit [restart_record 60 3 0.1 {} $unit_poles $ringing] -poles [concat $unit_poles [lrange $unit_poles 0 0]]
} -returnCodes error -match glob -result {least squares: term * is spanned by the others}

cleanupTests
