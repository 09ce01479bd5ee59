source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
source [file join $bench::root scripts filter.tcl]
source [file join $bench::root scripts noise.tcl]

# NETLIST CAPACITORS
# Unit counts of each biquad's capacitors, read from its cell file. The unit's
# value at this corner comes from the kit model in the deck below.
proc capacitors {cell} {
    set channel [open [file join $bench::root cells $cell.spice] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {line name size units} [regexp -all -inline -line {^(x\w+)p?\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=\S+\s+m=(\d+)} $text] {
        regsub {[pn]$} $name "" base
        dict set found $base $units
        set unit_size $size
    }
    foreach key {xca xcb xk1 xk2 xk3 xk4 xk5 xk6} {
        if {![dict exists $found $key]} {
            error "$cell has no capacitor $key"
        }
    }
    if {[dict get $found xca] != [dict get $found xcb]} {
        error "$cell has unequal integrating capacitors"
    }
    dict set found size $unit_size
    return $found
}

set cells {lapis_bq1 lapis_bq2}
set units [lmap cell $cells {capacitors $cell}]
set sections [lmap u $units {
    filter::units_coefficients [dict create ca [dict get $u xca] cb [dict get $u xcb] \
        n1 [dict get $u xk1] n3 [dict get $u xk3] n4 [dict get $u xk4] n5 [dict get $u xk5] n6 [dict get $u xk6]]
}]

# OTA NETWORKS IN THE INTEGRATING PHASE
# Each OTA sits in its phase-2 network: integrating capacitor as feedback,
# the switched capacitors that face its virtual ground, its load. Input and CMFB
# nodes see capacitors only, so bench-only noiseless 1 GOhm resistors set them.
# A zero-volt source in series with each OTA's positive input refers the noise
# to that input.
proc cap {name a b units size} {
    return "x$name $a $b sky130_fd_pr__cap_mim_m3_1 w=$size l=$size m=$units mult=$units"
}

set lines {}
set index 0
foreach cell $cells u $units {
    set size [dict get $u size]
    set wire [expr {[string equal $cell lapis_bq1] ? 293e-15 : 340e-15}]
    foreach role {a b} {
        incr index
        set n ota$index
        lappend lines "* $n, $cell ota $role"
        lappend lines "x$n vdd 0 ${n}_ip ${n}_in ${n}_op ${n}_on ib$index vcmo c1 c1b c2 c2b 0 0 0 0 0 lapis_ota"
        lappend lines "vtest$index ${n}_gp ${n}_ip dc 0 ac 0"
        lappend lines "rshort$index ${n}_gn ${n}_in 1e-3 noisy=0"
        set integrating [dict get $u [expr {$role eq "a" ? "xca" : "xcb"}]]
        foreach side {p n} other {n p} {
            lappend lines [cap ${n}_ci$side ${n}_g$other ${n}_o$side $integrating $size]
            if {$role eq "a"} {
                lappend lines [cap ${n}_sw$side ${n}_g$side vcmo [expr {[dict get $u xk1] + [dict get $u xk5]}] $size]
                lappend lines [cap ${n}_un$side ${n}_g$side vcmo [dict get $u xk2] $size]
                lappend lines [cap ${n}_ld$side ${n}_o$side vcmo [dict get $u xk4] $size]
            } else {
                lappend lines [cap ${n}_sw$side ${n}_g$side vcmo [dict get $u xk4] $size]
                lappend lines [cap ${n}_dm$side ${n}_g$other ${n}_o$side [dict get $u xk6] $size]
                lappend lines [cap ${n}_un$side ${n}_g$side vcmo [dict get $u xk3] $size]
                if {$cell eq "lapis_bq1"} {
                    set next [lindex $units 1]
                    lappend lines [cap ${n}_ld$side ${n}_o$side vcmo [expr {2 * [dict get $next xk1] + [dict get $next xk3]}] $size]
                } else {
                    lappend lines "c${n}_adc$side ${n}_o$side 0 2p"
                }
            }
            lappend lines "c${n}_wire$side ${n}_o$side 0 $wire"
        }
        # A servo through an inductor acts at DC only and moves the two input
        # levels apart until the differential output is zero.
        lappend lines "e${n}_servo ${n}_sx 0 vol='-10*(v(${n}_op)-v(${n}_on))'"
        lappend lines "l${n}_servo ${n}_sx ${n}_sf 1e6"
        lappend lines "c${n}_servo ${n}_sf 0 1"
        lappend lines "e${n}_dp ${n}_dp 0 vol='v(vcmi)+v(${n}_sf)/2'"
        lappend lines "e${n}_dn ${n}_dn 0 vol='v(vcmi)-v(${n}_sf)/2'"
        lappend lines "r${n}_dcp ${n}_dp ${n}_gp 1e9 noisy=0"
        lappend lines "r${n}_dcn ${n}_dn ${n}_gn 1e9 noisy=0"
        lappend lines "e${n}_cm ${n}_cq 0 vol='(v(${n}_op)+v(${n}_on))/2-v(vcmo)+v(x$n.vbn)'"
        lappend lines "r${n}_cm ${n}_cq x$n.cmc 1e9 noisy=0"
    }
}
set unit_size [dict get [lindex $units 0] size]

set op_lines {}
for {set k 1} {$k <= 4} {incr k} {
    lappend op_lines "echo \"op ota$k = \$&v(ota${k}_gp) \$&v(ota${k}_gn) \$&v(ota${k}_op) \$&v(ota${k}_on)\""
}

# Each noise analysis leaves its integrated plot current, with its spectra in
# the plot before it.
set analyses {}
for {set k 1} {$k <= 4} {incr k} {
    set dir [bench::env DIR]
    lappend analyses "alter vtest$k acmag = 1" "ac dec 20 1 1e9" "wrdata [file join $dir gain$k.txt] vdb(ota${k}_op, ota${k}_on)" \
        "noise v(ota${k}_op, ota${k}_on) vtest$k dec 20 1 1e8" \
        "setplot previous" "wrdata [file join $dir inoise$k.txt] inoise_spectrum" "alter vtest$k acmag = 0"
}

set deck [file join [bench::env DIR] noise.sp]
set channel [open $deck w]
puts $channel "* LAPIS OTA noise in their integrating networks
.include [bench::env HEADER]
.include [bench::env NETLIST]

* The default sparse solver, because KLU breaks .noise.
.option sparse

vsupply vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* UNIT CAPACITOR AT THIS CORNER
vunit unit_top 0 dc 0 ac 1
[cap unit unit_top 0 1 $unit_size]

[join $lines \n]

.control
set num_threads=1
op
echo \"vcmo = \$&v(vcmo)\"
echo \"vcmi = \$&v(vcmi)\"
[join $op_lines \n]
ac lin 1 1e6 1e6
let c_unit = mag(i(vunit)) / (2 * pi * 1e6)
echo \"c_unit = \$&c_unit\"
alter vunit acmag = 0
[join $analyses \n]
.endc
.end"
close $channel
lassign [bench::ngspice $deck] log analysis wall text

# OPERATING POINT
# No figure is reported unless every OTA input sits within 20 mV of vcmi and
# every output within 20 mV of vcmo.
foreach name {vcmo vcmi c_unit} {
    if {![regexp -line "^$name = (\\S+)" $text -> $name] || ![measure::is_number [set $name]]} {
        error "the noise deck printed no $name"
    }
}
for {set k 1} {$k <= 4} {incr k} {
    if {![regexp -line "^op ota$k = (\\S+) (\\S+) (\\S+) (\\S+)" $text -> gp gn op on]} {
        error "the noise deck printed no operating point of ota$k"
    }
    foreach v [list $gp $gn] {
        if {abs($v - $vcmi) > 0.02} {
            error "ota$k input at $v V is not within 20 mV of vcmi ($vcmi V)"
        }
    }
    foreach v [list $op $on] {
        if {abs($v - $vcmo) > 0.02} {
            error "ota$k output at $v V is not within 20 mV of vcmo ($vcmo V)"
        }
    }
}

# SPECTRA
# Loop bandwidth from the closed-loop gain, white density as the least input
# density above 10 kHz, flicker as the excess over it.
proc spectrum {path} {
    set rows [measure::read_table $path 2]
    list [measure::column $rows 0] [measure::column $rows 1]
}
proc density_at {freqs values f} {
    lindex [measure::sample $freqs $values [list $f]] 0
}

set fs [expr {1.0 / $bench::period}]
set f1 1.0
set f2 100.0
set kelvin [expr {[bench::env TEMP] + 273.15}]
set sources {}
set cunit $c_unit
for {set k 1} {$k <= 4} {incr k} {
    set section [expr {($k - 1) / 2}]
    set role [expr {$k % 2 ? "a" : "b"}]
    set u [lindex $units $section]
    lassign [spectrum [file join [bench::env DIR] gain$k.txt]] freqs gain_db
    lassign [spectrum [file join [bench::env DIR] inoise$k.txt]] nfreqs inoise
    set inoise [lmap v $inoise {expr {$v * $v}}]
    set flat [density_at $freqs $gain_db 1000.0]
    set f_loop ""
    foreach f $freqs g $gain_db {
        if {$f > 1000.0 && $g < $flat - 3.0} {
            set f_loop $f
            break
        }
    }
    if {$f_loop eq ""} {
        error "ota$k closed-loop gain never falls 3 dB below its 1 kHz value"
    }
    set white Inf
    foreach f $nfreqs s $inoise {
        if {$f >= 1e4} {
            set white [expr {min($white, $s)}]
        }
    }
    set switched [expr {$role eq "a" ? [dict get $u xk1] + [dict get $u xk5] : [dict get $u xk4] + [dict get $u xk6]}]
    set ratio [expr {double($switched) / [dict get $u xca]}]

    # Flicker, as a slow input offset injected through the switched capacitors.
    proc flicker$k {f fs} [list expr "(max(\[density_at [list $nfreqs] [list $inoise] \$f\] - $white, 0.0)) * $ratio * $ratio"]
    lappend sources [list "ota$k flicker" [noise::inband $sections $section $role flicker$k $f1 $f2 $fs]]

    # White noise sampled once a cycle at the end of the integrating phase.
    set variance [expr {[noise::ota_sampled_variance $white $f_loop] * $ratio * $ratio}]
    lappend sources [list "ota$k sampled white" [noise::inband $sections $section $role [list noise::white $variance] $f1 $f2 $fs]]

    # A section output is sampled a second time by what follows it.
    if {$role eq "b"} {
        set direct [noise::ota_sampled_variance $white $f_loop]
        if {$section == 0} {
            proc direct$k {f fs} [list expr "2.0 * $direct / \$fs * pow(\[filter::cabs \[lindex \[filter::section_response [list [lindex $sections 1]] \[expr {2.0 * \$filter::pi * \$f / \$fs}\]\] 0\]\], 2)"]
            lappend sources [list "ota$k output sampled" [noise::integrate direct$k $f1 $f2 $fs]]
        } else {
            lappend sources [list "ota$k output sampled" [noise::integrate [list noise::white $direct] $f1 $f2 $fs]]
        }
    }
    puts [format "ota%d: white %.3g V2/Hz, loop bandwidth %.3g Hz" $k $white $f_loop]
}

# kT/C of every switched capacitor, both sides, into its own integrator.
foreach cell $cells u $units section {0 1} {
    set c_int [expr {[dict get $u xca] * $cunit}]
    foreach {key integrator} {xk1 a xk5 a xk4 b xk6 b} {
        set variance [expr {2.0 * [noise::ktc_variance [expr {[dict get $u $key] * $cunit}] $c_int $kelvin]}]
        lappend sources [list "$cell [string range $key 1 end] kT/C" [noise::inband $sections $section $integrator [list noise::white $variance] $f1 $f2 $fs]]
    }
}

# TABLE AND FIGURE
# An estimate from .noise and sampled kT/C: ngspice has no periodic noise analysis.
puts [format "%-28s %10s" source "uV rms"]
foreach source $sources {
    lassign $source name power
    puts [format "%-28s %10.2f" $name [expr {1e6 * sqrt($power)}]]
}
set total [noise::rms_sum $sources]
puts [format "%-28s %10.2f" total [expr {1e6 * $total}]]
bench::figure noise_uv [expr {1e6 * $total}] %.2f
bench::figure dr_db [noise::dynamic_range 0.6 $total] %.2f
