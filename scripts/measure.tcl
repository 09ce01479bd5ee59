namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# A finite decimal number, as a simulator prints it. Tcl would also take NaN,
# Inf and hexadecimal, which no measurement may let through.
proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# READING SIMULATOR OUTPUT

# Rows of an ngspice wrdata file as a list of lists of numbers. Each row must
# hold exactly the expected number of columns, so that a cut or garbled file
# cannot pass as a shorter record.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set rows {}
    set number 0
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $columns} {
                error "$path line $number: [llength $fields] columns, expected $columns"
            }
            foreach field $fields {
                if {![is_number $field]} {
                    error "$path line $number: '$field' is not a number"
                }
            }
            lappend rows $fields
        }
    } finally {
        close $channel
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# One column of a table.
proc measure::column {rows index} {
    lmap row $rows {lindex $row $index}
}

# Values of a waveform at the given instants, by linear interpolation between
# the simulator's time points. An instant outside the record is an error.
proc measure::sample {times values instants} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sample needs equal time and value lists of two or more points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set samples {}
    set i 0
    set n [llength $times]
    foreach t $instants {
        if {$t < $first || $t > $last} {
            error "instant $t lies outside the record $first to $last"
        }
        while {$i < $n - 2 && [lindex $times [expr {$i + 1}]] < $t} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# Time average of a waveform from t1 to t2, by the trapezoidal rule over the
# simulator's own time points, with the ends interpolated. Supply current is
# read this way, because its spikes at the clock edges carry much of the charge.
proc measure::average {times values t1 t2} {
    if {$t2 <= $t1} {
        error "average over an empty interval $t1 to $t2"
    }
    foreach v $values {
        if {![is_number $v]} {
            error "value '$v' is not a number"
        }
    }
    lassign [sample $times $values [list $t1 $t2]] v1 v2
    set points [list [list $t1 $v1]]
    foreach t $times v $values {
        if {$t > $t1 && $t < $t2} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $t2 $v2]
    set area 0.0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous ta va
        lassign $next tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    expr {$area / ($t2 - $t1)}
}

# SPECTRAL ESTIMATES

# Peak amplitude and phase (radians, cosine reference) of a tone of frequency
# f in a record sampled at fs. The record is cut to the largest whole number of
# tone periods that ends at its last sample, then Hann windowed (periodic form),
# so that DC and the tone's own harmonics fall on the window's zeros.
proc measure::tone {samples fs f} {
    variable pi
    set period [expr {$fs / double($f)}]
    if {abs($period - round($period)) > 1e-9} {
        error "tone $f Hz is not a whole number of samples at $fs Hz"
    }
    set period [expr {int(round($period))}]
    set periods [expr {[llength $samples] / $period}]
    if {$periods < 2} {
        error "record of [llength $samples] samples holds fewer than two periods of $f Hz"
    }
    set count [expr {$periods * $period}]
    set record [lrange $samples end-[expr {$count - 1}] end]
    set re 0.0
    set im 0.0
    set weight 0.0
    set n 0
    foreach x $record {
        if {![is_number $x]} {
            error "sample '$x' is not a number"
        }
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
        set phase [expr {2.0 * $pi * $f * $n / $fs}]
        set re [expr {$re + $w * $x * cos($phase)}]
        set im [expr {$im - $w * $x * sin($phase)}]
        set weight [expr {$weight + $w}]
        incr n
    }
    list [expr {2.0 * hypot($re, $im) / $weight}] [expr {atan2($im, $re)}]
}

# Mean of the last count samples.
proc measure::mean {samples {count 0}} {
    if {$count <= 0} {
        set count [llength $samples]
    }
    if {$count > [llength $samples] || $count == 0} {
        error "mean of $count samples asked from a record of [llength $samples]"
    }
    set sum 0.0
    foreach x [lrange $samples end-[expr {$count - 1}] end] {
        if {![is_number $x]} {
            error "sample '$x' is not a number"
        }
        set sum [expr {$sum + $x}]
    }
    expr {$sum / $count}
}

proc measure::db {ratio} {
    if {$ratio <= 0.0} {
        error "ratio $ratio has no value in dB"
    }
    expr {20.0 * log10($ratio)}
}

# STATIC LINEARITY

# Largest distance of the points (x, y) from their least-squares line, as a
# fraction of the line's span over the x range. Returns {inl slope}.
proc measure::inl {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "linearity needs equal x and y lists of three or more points"
    }
    foreach v [concat $xs $ys] {
        if {![is_number $v]} {
            error "value '$v' is not a number"
        }
    }
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "linearity needs more than one x value"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0.0} {
        error "the points have no slope"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($my + $slope * ($x - $mx))))}]
    }
    set span [expr {abs($slope) * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
    list [expr {$worst / $span}] $slope
}

# WORST PICK

# The worst of a set of figures: the largest for a figure held to a maximum,
# the least for one held to a minimum. With -magnitude the sign is dropped
# first, for signed figures such as an offset.
proc measure::worst {sense values args} {
    set magnitude [expr {"-magnitude" in $args}]
    if {$sense ni {max min}} {
        error "worst takes max or min, not '$sense'"
    }
    if {![llength $values]} {
        error "worst of no values"
    }
    set best {}
    foreach value $values {
        if {![is_number $value]} {
            error "figure '$value' is not a number"
        }
        if {$magnitude} {
            set value [expr {abs($value)}]
        }
        if {$best eq "" || ($sense eq "max" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    return $best
}

# RESTART FIT

# Level, tones and trend of a record that opens while the filter still rings
# from a restart. After calibration clears the integrators, or after a step of
# the input or of the trims, the sampled output is a level and its tones plus
# the free response of the filter's pole pairs, which decays as r^n cos(theta n)
# and r^n sin(theta n). A least-squares fit of all of them reads the level and
# the tones long before the ringing has died away. Poles taken from the
# capacitor units sit a little away from the circuit's, so each pole pair also
# gets the terms n r^n cos and n r^n sin, the first order of a small error in
# its radius and angle, which the fit then takes up instead of leaking it into
# the tones.
#   -poles {{r theta} ...}  pole pairs, radius and angle in radians a sample
#   -tones {f ...}          tone frequencies, with -fs the sample rate
#   -trend 1                a straight-line drift term
#   -pole_error 0           leave out the first-order pole terms
# Returns a dict: level, trend (a sample), tones as {f amplitude phase} with the
# phase of a cosine at the record's first sample, and rms of the residual.
proc measure::restart_fit {samples args} {
    set options [dict create -poles {} -tones {} -fs 1.0 -trend 0 -pole_error 1]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "restart_fit has no option '$key'"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        set [string range $key 1 end] $value
    }
    variable pi
    foreach x $samples {
        if {![is_number $x]} {
            error "sample '$x' is not a number"
        }
    }
    set count [llength $samples]

    # BASIS
    set names {}
    set columns {}
    set ones {}
    for {set n 0} {$n < $count} {incr n} {
        lappend ones 1.0
    }
    lappend names level
    lappend columns $ones
    if {$trend} {
        set column {}
        for {set n 0} {$n < $count} {incr n} {
            lappend column [expr {double($n)}]
        }
        lappend names trend
        lappend columns $column
    }
    foreach f $tones {
        if {![is_number $f] || $f <= 0.0 || $f >= $fs / 2.0} {
            error "tone '$f' does not lie between 0 and half the sample rate $fs"
        }
        set omega [expr {2.0 * $pi * $f / $fs}]
        set cosines {}
        set sines {}
        for {set n 0} {$n < $count} {incr n} {
            lappend cosines [expr {cos($omega * $n)}]
            lappend sines [expr {sin($omega * $n)}]
        }
        lappend names [list tone $f cos] [list tone $f sin]
        lappend columns $cosines $sines
    }
    foreach pole $poles {
        lassign $pole radius angle
        if {[llength $pole] != 2 || ![is_number $radius] || ![is_number $angle] || $radius <= 0.0 || $radius >= 1.0} {
            error "pole '$pole' is not a radius inside the unit circle and an angle"
        }
        set terms {{} {} {} {}}
        for {set n 0} {$n < $count} {incr n} {
            set decay [expr {$radius ** $n}]
            set c [expr {$decay * cos($angle * $n)}]
            set s [expr {$decay * sin($angle * $n)}]
            lset terms 0 end+1 $c
            lset terms 1 end+1 $s
            lset terms 2 end+1 [expr {$n * $c}]
            lset terms 3 end+1 [expr {$n * $s}]
        }
        lappend names pole pole
        lappend columns [lindex $terms 0] [lindex $terms 1]
        if {$pole_error} {
            lappend names pole pole
            lappend columns [lindex $terms 2] [lindex $terms 3]
        }
    }
    if {$count < 2 * [llength $columns]} {
        error "record of $count samples is too short for a fit of [llength $columns] terms"
    }

    set coefficients [least_squares $columns $samples]

    # RESULTS
    set result [dict create level 0.0 trend 0.0 tones {}]
    set tone_terms [dict create]
    foreach name $names value $coefficients {
        switch -- [lindex $name 0] {
            level - trend {
                dict set result $name $value
            }
            tone {
                dict lappend tone_terms [lindex $name 1] $value
            }
        }
    }
    foreach f $tones {
        lassign [dict get $tone_terms $f] a b
        dict lappend result tones [list $f [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
    }
    set sum 0.0
    for {set n 0} {$n < $count} {incr n} {
        set fitted 0.0
        foreach column $columns value $coefficients {
            set fitted [expr {$fitted + $value * [lindex $column $n]}]
        }
        set sum [expr {$sum + ([lindex $samples $n] - $fitted) ** 2}]
    }
    dict set result rms [expr {sqrt($sum / $count)}]
    return $result
}

# Amplitude and phase of one tone in a restart_fit result.
proc measure::fitted_tone {fit f} {
    foreach tone [dict get $fit tones] {
        if {[lindex $tone 0] == $f} {
            return [lrange $tone 1 2]
        }
    }
    error "the fit holds no tone at $f"
}

# Least-squares solution of columns x = values by Householder QR, on columns
# scaled to unit length. A column that the others nearly span is an error,
# since its coefficient would mean nothing.
proc measure::least_squares {columns values} {
    set rows [llength $values]
    set width [llength $columns]
    set scales {}
    set scaled {}
    foreach column $columns {
        if {[llength $column] != $rows} {
            error "least squares needs columns as long as the values"
        }
        set norm 0.0
        foreach x $column {
            set norm [expr {$norm + $x * $x}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "least squares with a column of zeros"
        }
        lappend scales $norm
        lappend scaled [lmap x $column {expr {$x / $norm}}]
    }
    set b $values
    for {set k 0} {$k < $width} {incr k} {
        set column [lindex $scaled $k]
        set sigma 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set sigma [expr {$sigma + [lindex $column $i] ** 2}]
        }
        set alpha [expr {sqrt($sigma)}]
        if {$alpha < 1e-8} {
            error "least squares: term [expr {$k + 1}] of $width is spanned by the others"
        }
        set head [lindex $column $k]
        if {$head > 0} {
            set alpha [expr {-$alpha}]
        }
        # Householder vector v = x - alpha e_k, applied as I - 2 v v' / v'v
        set v [lrepeat $k 0.0]
        lappend v [expr {$head - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $rows} {incr i} {
            lappend v [lindex $column $i]
        }
        set vv [expr {$sigma - $head * $head + ($head - $alpha) ** 2}]
        for {set j $k} {$j < $width} {incr j} {
            set target [lindex $scaled $j]
            set dot 0.0
            for {set i $k} {$i < $rows} {incr i} {
                set dot [expr {$dot + [lindex $v $i] * [lindex $target $i]}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $rows} {incr i} {
                lset target $i [expr {[lindex $target $i] - $factor * [lindex $v $i]}]
            }
            lset scaled $j $target
        }
        set dot 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set dot [expr {$dot + [lindex $v $i] * [lindex $b $i]}]
        }
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $k} {$i < $rows} {incr i} {
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $v $i]}]
        }
    }

    # BACK SUBSTITUTION
    set solution [lrepeat $width 0.0]
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $scaled $j $k] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $scaled $k $k]}]
    }
    lmap value $solution scale $scales {expr {$value / $scale}}
}
