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
