namespace eval filter {
    variable pi [expr {acos(-1.0)}]
}

# COMPLEX ARITHMETIC
# A complex number is a two-element list {re im}.

proc filter::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc filter::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc filter::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc filter::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc filter::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc filter::carg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

proc filter::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc filter::cexpj {theta} {
    list [expr {cos($theta)}] [expr {sin($theta)}]
}

# ANALOG PROTOTYPE

# Poles and zeros of an inverse-Chebyshev low-pass of the given order, stopband
# edge omega_s (rad/s) and least stopband attenuation (dB). Only the upper half
# plane is returned, one entry for each conjugate pair.
proc filter::inverse_chebyshev {order omega_s atten_db} {
    variable pi
    if {$order < 2 || $order % 2} {
        error "order must be even and at least 2, not $order"
    }
    set eps [expr {1.0 / sqrt(pow(10.0, $atten_db / 10.0) - 1.0)}]
    set x [expr {1.0 / $eps}]
    set mu [expr {log($x + sqrt($x * $x + 1.0)) / $order}]
    set poles {}
    set zeros {}
    for {set k 1} {$k <= $order / 2} {incr k} {
        set theta [expr {$pi * (2 * $k - 1) / (2.0 * $order)}]
        set cheb [list [expr {-sinh($mu) * sin($theta)}] [expr {cosh($mu) * cos($theta)}]]
        # The inverse-Chebyshev pole is omega_s over the Chebyshev I pole, conjugated
        # so that it stays in the upper half plane.
        set p [cdiv [list $omega_s 0.0] $cheb]
        lappend poles [list [lindex $p 0] [expr {abs([lindex $p 1])}]]
        lappend zeros [list 0.0 [expr {$omega_s / cos($theta)}]]
    }
    list $poles $zeros
}

# Bilinear transform of an s-plane point at sampling rate fs.
proc filter::bilinear {s fs} {
    set half [cscale $s [expr {0.5 / $fs}]]
    cdiv [cadd {1.0 0.0} $half] [csub {1.0 0.0} $half]
}

# Frequency that the bilinear transform maps to f, in rad/s.
proc filter::prewarp {f fs} {
    variable pi
    expr {2.0 * $fs * tan($pi * $f / $fs)}
}

# SECTIONS

# Pair each z-plane pole with its nearest zero, highest Q first. Returns a list of
# {radius angle zero_angle}, poles sorted by falling radius.
proc filter::pair_sections {zpoles zzeros} {
    set free $zzeros
    set sections {}
    foreach p [lsort -real -decreasing -index 0 [lmap p $zpoles {list [cabs $p] $p}]] {
        set pole [lindex $p 1]
        set best -1
        set bestd Inf
        set i 0
        foreach z $free {
            set d [cabs [csub $pole $z]]
            if {$d < $bestd} {
                set bestd $d
                set best $i
            }
            incr i
        }
        set zero [lindex $free $best]
        set free [lreplace $free $best $best]
        lappend sections [list [cabs $pole] [carg $pole] [carg $zero]]
    }
    return $sections
}

# Fleischer-Laker coefficients of one section with unity-normalised
# integrating capacitors. The structure is the low-Q form: first integrator fed by
# K1 (switched, delay-free) with K1 unswitched cross-coupled, and by K5 from the
# output; second integrator fed by K4 from the first, K3 unswitched from the
# input (cross-coupled), damped by K6. Its transfer function is
#   H(z) = g (z^2 - 2 cos(phi) z + 1) / ((1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1)
# with g = K3, K1 K4 = 2 g (1 - cos(phi)) and DC gain K1 / K5.
proc filter::section_coefficients {radius angle zero_angle dc_gain k4} {
    set k6 [expr {1.0 / ($radius * $radius) - 1.0}]
    set product [expr {2.0 + $k6 - 2.0 * cos($angle) / $radius}]
    set k5 [expr {$product / $k4}]
    set k1 [expr {$dc_gain * $k5}]
    set g [expr {$k1 * $k4 / (2.0 * (1.0 - cos($zero_angle)))}]
    dict create k1 $k1 k3 $g k4 $k4 k5 $k5 k6 $k6
}

# Transfer functions of a section at z = exp(j theta): the output and the first
# integrator's output, both relative to the section input.
proc filter::section_response {coeffs theta} {
    dict with coeffs {}
    set z [cexpj $theta]
    set z2 [cmul $z $z]
    set zi [cdiv {1.0 0.0} $z]
    set cosphi [expr {1.0 - $k1 * $k4 / (2.0 * $k3)}]
    set num [cscale [cadd [csub $z2 [cscale $z [expr {2.0 * $cosphi}]]] {1.0 0.0}] $k3]
    set den [cadd [cadd [cscale $z2 [expr {1.0 + $k6}]] [cscale $z [expr {$k4 * $k5 - $k6 - 2.0}]]] {1.0 0.0}]
    set h [cdiv $num $den]
    set one_minus [csub {1.0 0.0} $zi]
    set v1 [cadd [cmul $h [cadd $one_minus [list $k6 0.0]]] [cscale $one_minus [expr {-$k3}]]]
    set v1 [cscale $v1 [expr {-1.0 / $k4}]]
    list $h $v1
}

# Largest magnitude of the output and first-integrator responses over a list of
# frequencies (Hz).
proc filter::section_peaks {coeffs freqs fs} {
    variable pi
    set hmax 0.0
    set vmax 0.0
    foreach f $freqs {
        lassign [section_response $coeffs [expr {2.0 * $pi * $f / $fs}]] h v1
        set hmax [expr {max($hmax, [cabs $h])}]
        set vmax [expr {max($vmax, [cabs $v1])}]
    }
    list $hmax $vmax
}

# Gain in dB of a cascade of sections at one frequency.
proc filter::cascade_db {sections f fs} {
    variable pi
    set h {1.0 0.0}
    foreach coeffs $sections {
        set h [cmul $h [lindex [section_response $coeffs [expr {2.0 * $pi * $f / $fs}]] 0]]
    }
    expr {20.0 * log10([cabs $h])}
}

# Logarithmic frequency grid from f1 to f2 with n points per decade.
proc filter::log_grid {f1 f2 per_decade} {
    set n [expr {int(ceil(log10($f2 / $f1) * $per_decade))}]
    set grid {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend grid [expr {$f1 * pow($f2 / $f1, double($i) / $n)}]
    }
    return $grid
}

# INTEGER CAPACITORS

# Units of every capacitor of a section, given the integrating capacitors'
# units and the switched-capacitor coefficients. K1 and K5 come in as units
# already, because they set the DC gain of the cascade.
proc filter::section_units {coeffs int_units n1 n5} {
    dict with coeffs {}
    dict create ca $int_units cb $int_units n1 $n1 n5 $n5 \
        n3 [expr {max(1, round($k3 * $int_units))}] \
        n4 [expr {max(1, round($k4 * $int_units))}] \
        n6 [expr {max(1, round($k6 * $int_units))}]
}

# The coefficients that a set of integer units realises.
proc filter::units_coefficients {units} {
    dict with units {}
    set ca [expr {double($ca)}]
    set cb [expr {double($cb)}]
    dict create k1 [expr {$n1 / $ca}] k5 [expr {$n5 / $ca}] k3 [expr {$n3 / $cb}] \
        k4 [expr {$n4 / $cb}] k6 [expr {$n6 / $cb}]
}

proc filter::spread {units} {
    set values [dict values $units]
    expr {double([tcl::mathfunc::max {*}$values]) / [tcl::mathfunc::min {*}$values]}
}

# Poles and zero that a section's coefficients realise: {radius angle zero_angle}.
proc filter::realised {coeffs} {
    dict with coeffs {}
    set a [expr {1.0 + $k6}]
    set b [expr {$k4 * $k5 - $k6 - 2.0}]
    set disc [expr {$b * $b - 4.0 * $a}]
    if {$disc >= 0.0} {
        error "section poles are real"
    }
    set re [expr {-$b / (2.0 * $a)}]
    set im [expr {sqrt(-$disc) / (2.0 * $a)}]
    set cosphi [expr {1.0 - $k1 * $k4 / (2.0 * $k3)}]
    if {abs($cosphi) > 1.0} {
        error "section zero is off the unit circle"
    }
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}] [expr {acos($cosphi)}]
}

# Relative error of a realised section against its target {radius angle zero_angle}.
proc filter::section_error {coeffs target} {
    lassign $target r theta phi
    lassign [realised $coeffs] rr rtheta rphi
    expr {abs(($rtheta - $theta) / $theta) + abs(((1.0 - $rr) - (1.0 - $r)) / (1.0 - $r)) + abs(($rphi - $phi) / $phi)}
}

# SAMPLE-BY-SAMPLE RESPONSE

# Output samples of a cascade of sections for a list of input samples, from a
# cleared state. Each section follows the charge equations of the circuit:
#   v1[n]   = v1[n-1] - K1 x[n-1] + K5 y[n-1]
#   y[n]    = (y[n-1] - K4 v1[n] + K3 (x[n] - x[n-1])) / (1 + K6)
proc filter::simulate {sections input} {
    set signal $input
    foreach coeffs $sections {
        dict with coeffs {}
        set v1 0.0
        set y 0.0
        set x_last 0.0
        set output {}
        foreach x $signal {
            set v1 [expr {$v1 - $k1 * $x_last + $k5 * $y}]
            set y [expr {($y - $k4 * $v1 + $k3 * ($x - $x_last)) / (1.0 + $k6)}]
            lappend output $y
            set x_last $x
        }
        set signal $output
    }
    return $signal
}

# PHASE-1 OUTPUT
# The ADC reads the output at the end of phase 1, when the second integrator
# already carries the input through the unswitched K3, and K5 samples that same
# value. With x1 and x2 the section input at the ends of phases 1 and 2 of cycle n:
#   y1[n] = y2[n-1] + K3 (x1[n] - x2[n-1])
#   v1[n] = v1[n-1] - K1 x2[n-1] + K5 y1[n]
#   y2[n] = (y2[n-1] - K4 v1[n] + K3 (x2[n] - x2[n-1])) / (1 + K6)
# The next section takes y1 as its x1 and y2 as its x2. filter::simulate and
# section_response above keep the form in which K5 takes y2[n-1] and one input
# serves both phases, in which the coefficients were designed.

# Phase-1 and phase-2 outputs of a section at z = exp(j theta) for the complex
# inputs x1 and x2, from the equations above with v1 eliminated:
#   ((1 + K6 - z^-1)(1 - z^-1) + K4 K5 z^-1) Y2
#       = ((K1 K4 + K3 K4 K5) z^-1 + K3 (1 - z^-1)^2) X2 - K3 K4 K5 X1
proc filter::phase_response {coeffs theta x1 x2} {
    dict with coeffs {}
    set zi [cexpj [expr {-$theta}]]
    set one_minus [csub {1.0 0.0} $zi]
    set den [cadd [cmul [csub [list [expr {1.0 + $k6}] 0.0] $zi] $one_minus] [cscale $zi [expr {$k4 * $k5}]]]
    set forward [cadd [cscale $zi [expr {$k1 * $k4 + $k3 * $k4 * $k5}]] [cscale [cmul $one_minus $one_minus] $k3]]
    set num [csub [cmul $forward $x2] [cscale $x1 [expr {$k3 * $k4 * $k5}]]]
    set y2 [cdiv $num $den]
    set y1 [cadd [cmul $zi $y2] [cscale [csub $x1 [cmul $zi $x2]] $k3]]
    list $y1 $y2
}

# Gain in dB of a cascade's phase-1 output at one frequency, for a tone whose
# phase-2 sample comes half a clock period after its phase-1 sample.
proc filter::phase1_cascade_db {sections f fs} {
    variable pi
    set theta [expr {2.0 * $pi * $f / $fs}]
    set x1 {1.0 0.0}
    set x2 [cexpj [expr {$theta / 2.0}]]
    foreach coeffs $sections {
        lassign [phase_response $coeffs $theta $x1 $x2] x1 x2
    }
    expr {20.0 * log10([cabs $x1])}
}

# Phase-1 and phase-2 output samples {y1 y2} of a cascade for a list of cycles
# {x1 x2}. The first cycle is the last under the calibration shorts: its outputs
# are zero, and the first section's unswitched capacitors keep its x2 when the
# shorts open at its end.
proc filter::simulate_phases {sections cycles} {
    set signal $cycles
    foreach coeffs $sections {
        dict with coeffs {}
        set v1 0.0
        set y2 0.0
        set held [lindex $signal 0 1]
        set output [list {0.0 0.0}]
        foreach cycle [lrange $signal 1 end] {
            lassign $cycle x1 x2
            set y1 [expr {$y2 + $k3 * ($x1 - $held)}]
            set v1 [expr {$v1 - $k1 * $held + $k5 * $y1}]
            set y2 [expr {($y2 - $k4 * $v1 + $k3 * ($x2 - $held)) / (1.0 + $k6)}]
            lappend output [list $y1 $y2]
            set held $x2
        }
        set signal $output
    }
    return $signal
}
