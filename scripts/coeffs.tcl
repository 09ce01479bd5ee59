#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] filter.tcl]

# TARGET
set fs 20000.0
set f_stop 1000.0
set atten_db 80.0
set order 4
set f_top 10000.0         ;# full-scale tones are checked up to here
set node_limit 0.98       ;# largest OTA output relative to full-scale input
set unit_ff 50.0          ;# cap_mim_m3_1 of 4.85 um by 4.85 um at typical
set int_range {160 300}   ;# integrating capacitor units, about 10 pF per side
set section_tolerance 0.03 ;# summed relative error of pole angle, 1 - radius and zero angle

# PROTOTYPE AND SECTIONS
lassign [filter::inverse_chebyshev $order [filter::prewarp $f_stop $fs] $atten_db] poles zeros
set zpoles [lmap p $poles {filter::bilinear $p $fs}]
set zzeros [lmap z $zeros {filter::bilinear $z $fs}]
set targets [filter::pair_sections $zpoles $zzeros]
set grid [filter::log_grid 1.0 $f_top 200]

puts "sections (pole radius, pole angle, zero Hz):"
foreach t $targets {
    lassign $t r theta phi
    puts [format "  r %.5f  angle %.5f rad  zero %.1f Hz" $r $theta [expr {$phi * $fs / (2.0 * $filter::pi)}]]
}

# ORDER AND GAIN SPLIT
# The first section's DC gain is set so that its own output just reaches the
# node limit. The second gets the inverse, so the cascade has unity DC gain.
# Each first integrator is scaled through K4 to the same peak.
proc plan {targets order_list grid fs node_limit} {
    lassign $order_list first second
    lassign [lindex $targets $first] r1 t1 z1
    lassign [lindex $targets $second] r2 t2 z2
    set unity [filter::section_coefficients $r1 $t1 $z1 1.0 0.05]
    set peak [lindex [filter::section_peaks $unity $grid $fs] 0]
    set gain_a [expr {$node_limit / $peak}]
    set gain_b [expr {1.0 / $gain_a}]
    set a [filter::section_coefficients $r1 $t1 $z1 $gain_a 0.05]
    set v1 [lindex [filter::section_peaks $a $grid $fs] 1]
    set a [filter::section_coefficients $r1 $t1 $z1 $gain_a [expr {0.05 * $v1 / $node_limit}]]
    set b [filter::section_coefficients $r2 $t2 $z2 $gain_b 0.05]
    # The second section's first integrator sees the first section's output.
    set v1 0.0
    foreach f $grid {
        set theta [expr {2.0 * $filter::pi * $f / $fs}]
        set ha [lindex [filter::section_response $a $theta] 0]
        set vb [lindex [filter::section_response $b $theta] 1]
        set v1 [expr {max($v1, [filter::cabs [filter::cmul $ha $vb]])}]
    }
    set b [filter::section_coefficients $r2 $t2 $z2 $gain_b [expr {0.05 * $v1 / $node_limit}]]
    list $a $b
}

set best {}
foreach order_list {{0 1} {1 0}} {
    lassign [plan $targets $order_list $grid $fs $node_limit] a b
    set smallest [expr {min([dict get $a k3], [dict get $b k3], [dict get $a k4], [dict get $b k4])}]
    if {$best eq "" || $smallest > [lindex $best 0]} {
        set best [list $smallest $order_list $a $b]
    }
}
lassign $best smallest order_list ideal_a ideal_b
set target_a [lindex $targets [lindex $order_list 0]]
set target_b [lindex $targets [lindex $order_list 1]]

# INTEGER UNITS
# Each section takes the smallest integrating capacitor whose rounded units
# realise its poles and zero within the tolerance, so the array stays small.
lassign $int_range low high
set coarse [filter::log_grid 1.0 $f_top 50]

# The candidate with the fewest units among those within the tolerance, which
# is widened until one qualifies.
proc choose {candidates tolerance} {
    if {![llength $candidates]} {
        error "no candidate keeps every OTA output within full scale"
    }
    while 1 {
        set best {}
        foreach candidate $candidates {
            lassign $candidate err total
            if {$err <= $tolerance && ($best eq "" || $total < [lindex $best 1])} {
                set best $candidate
            }
        }
        if {$best ne ""} {
            return $best
        }
        set tolerance [expr {$tolerance * 1.5}]
    }
}

# Largest output and first-integrator gains of a section over the grid, with
# the sections before it in front.
proc node_peaks {before coeffs grid fs} {
    set v1 0.0
    set out 0.0
    foreach f $grid {
        set theta [expr {2.0 * $filter::pi * $f / $fs}]
        set h {1.0 0.0}
        foreach section $before {
            set h [filter::cmul $h [lindex [filter::section_response $section $theta] 0]]
        }
        lassign [filter::section_response $coeffs $theta] hs vs
        set v1 [expr {max($v1, [filter::cabs [filter::cmul $h $vs]])}]
        set out [expr {max($out, [filter::cabs [filter::cmul $h $hs]])}]
    }
    list $out $v1
}

proc total_units {units} {
    tcl::mathop::+ {*}[dict values $units] [dict get $units n1]
}

set candidates {}
for {set n $low} {$n <= $high} {incr n} {
    set n5 [expr {round([dict get $ideal_a k5] * $n)}]
    set n1 [expr {round([dict get $ideal_a k1] * $n)}]
    set units [filter::section_units $ideal_a $n $n1 $n5]
    set coeffs [filter::units_coefficients $units]
    if {[catch {filter::section_error $coeffs $target_a} err]} {
        continue
    }
    if {[tcl::mathfunc::max {*}[node_peaks {} $coeffs $coarse $fs]] > 1.0} {
        continue
    }
    lappend candidates [list $err [total_units $units] $units]
}
lassign [choose $candidates $section_tolerance] err_a total_a units_a

# Second section: K1 over K5 must be exactly the inverse of the first
# section's ratio, so the DC gain of the cascade is one whatever else rounds.
set n1a [dict get $units_a n1]
set n5a [dict get $units_a n5]
set common $n1a
set other $n5a
while {$other} {
    lassign [list $other [expr {$common % $other}]] common other
}
set p [expr {$n5a / $common}]
set q [expr {$n1a / $common}]
lassign $target_b rb tb zb
set gain_b [expr {double($p) / $q}]
set candidates {}
for {set k 1} {$k <= 4} {incr k} {
    for {set n $low} {$n <= $high} {incr n} {
        set n1 [expr {$k * $p}]
        set n5 [expr {$k * $q}]
        set coeffs [filter::section_coefficients $rb $tb $zb $gain_b [expr {[dict get $ideal_b k4] * [dict get $ideal_b k5] * $n / $n5}]]
        set units [filter::section_units $coeffs $n $n1 $n5]
        set coeffs [filter::units_coefficients $units]
        if {[catch {filter::section_error $coeffs $target_b} err]} {
            continue
        }
        if {[tcl::mathfunc::max {*}[node_peaks [list [filter::units_coefficients $units_a]] $coeffs $coarse $fs]] > 1.0} {
            continue
        }
        lappend candidates [list $err [total_units $units] $units]
    }
}
lassign [choose $candidates $section_tolerance] err_b total_b units_b

# REALISED RESPONSE
set real_a [filter::units_coefficients $units_a]
set real_b [filter::units_coefficients $units_b]
set sections [list $real_a $real_b]
set stop_min Inf
foreach f [filter::log_grid $f_stop $f_top 200] {
    set stop_min [expr {min($stop_min, -[filter::cascade_db $sections $f $fs])}]
}
lassign [node_peaks {} $real_a $grid $fs] out_a v1_a
lassign [node_peaks [list $real_a] $real_b $grid $fs] out_b v1_b

puts ""
puts "realised cascade:"
puts [format "  DC gain %.6f dB (K1/K5 products %d*%d over %d*%d)" [filter::cascade_db $sections 0.001 $fs] \
    [dict get $units_a n1] [dict get $units_b n1] [dict get $units_a n5] [dict get $units_b n5]]
puts [format "  gain at 100 Hz %.3f dB" [filter::cascade_db $sections 100.0 $fs]]
puts [format "  least attenuation 1 to 10 kHz %.2f dB" $stop_min]
puts [format "  node peaks to 10 kHz: ota1 %.3f ota2 %.3f ota3 %.3f ota4 %.3f of full scale" $v1_a $out_a $v1_b $out_b]

set index 1
foreach units [list $units_a $units_b] target [list $target_a $target_b] {
    lassign [filter::realised [filter::units_coefficients $units]] r theta phi
    puts ""
    puts "lapis_bq$index:"
    puts [format "  pole r %.5f angle %.5f rad, zero %.1f Hz" $r $theta [expr {$phi * $fs / (2.0 * $filter::pi)}]]
    set total 0
    foreach {key name} {ca "CA integrating (ota a)" cb "CB integrating (ota b)" n1 "K1 switched input" \
                        n1 "K1 unswitched input, crossed" n3 "K3 unswitched input to ota b, crossed" \
                        n4 "K4 switched ota a to ota b" n5 "K5 switched output to ota a" n6 "K6 switched damping"} {
        set n [dict get $units $key]
        incr total $n
        puts [format "  %-40s %4d units %7.3f pF" $name $n [expr {$n * $unit_ff / 1000.0}]]
    }
    puts [format "  units per side %d, both sides %d, spread %.1f" $total [expr {2 * $total}] [filter::spread $units]]
    incr index
}
