source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# The whole circuit with a 30 Hz tone of 1.2 Vpp differential, from reset release
# in cycle 4. The harmonics are read by the restart fit over 1,000 samples, one
# and a half tone periods, that open 200 samples after the filter restarts. The
# second and fifth harmonics lie near the angles of the pole pairs (66 and
# 158 Hz), and over one period a drift is nearly a sum of harmonics, so a
# window of one period let the fit trade them against each other. Over this
# window it reads each harmonic near -85 dBc within 0.5 dB with the poles 1%
# away and 5 uV of noise (tests/restart_fit.test). The fit is read with and
# without a straight-line drift term, since a slow drift of the output leaks
# into the harmonics of a plain fit.
set amplitude 0.6        ;# differential peak, V
set tone 30.0
set harmonics {30.0 60.0 90.0 120.0 150.0}
set release 4
set opening 200
set window_cycles 1000
set running [expr {$release + 61}]
set stop [expr {$running + $opening + $window_cycles + 1}]

set deck [bench::top_deck thd "sin(0.9 [expr {$amplitude / 2.0}] $tone)" "sin(0.9 -[expr {$amplitude / 2.0}] $tone)" \
    $release $stop "v(outp) v(outn) v(cal_done)"]
lassign [bench::ngspice $deck] log analysis wall text cpu
set rows [measure::read_table [file join [bench::env DIR] thd.txt] 6]
set times [measure::column $rows 0]
set diff [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]
set first [bench::running_cycle $times [measure::column $rows 5] $release $running]
set start [expr {$first + $opening}]
if {$start + $window_cycles > $stop} {
    error "the window of $window_cycles samples from cycle $start runs past the record"
}
set samples [measure::sample $times $diff [bench::sample_times $start [expr {$start + $window_cycles - 1}]]]
puts "filter running from cycle $first, window cycles $start to [expr {$start + $window_cycles - 1}], CPU $cpu s for $stop cycles"

# HARMONICS
set poles [bench::restart_poles]
foreach trend {1 0} name {drift plain} {
    set fit [measure::restart_fit $samples -poles $poles -tones $harmonics -fs [expr {1.0 / $bench::period}] -trend $trend]
    set fundamental [lindex [measure::fitted_tone $fit $tone] 0]
    set power 0.0
    set order 2
    foreach f [lrange $harmonics 1 end] {
        set level [lindex [measure::fitted_tone $fit $f] 0]
        set power [expr {$power + $level ** 2}]
        dict set result $name hd$order [measure::db [expr {$level / $fundamental}]]
        incr order
    }
    dict set result $name thd [expr {10.0 * log10($power) - [measure::db $fundamental]}]
    puts [format "%s fit: fundamental %.5f V, drift %.3e V a sample, residual %.2e V rms" $name $fundamental [dict get $fit trend] [dict get $fit rms]]
}

# FIGURES
# Those of the fit with the drift term; the plain fit's THD beside them.
bench::figure thd_dbc [dict get $result drift thd] %.2f
foreach order {2 3 4 5} {
    bench::figure hd${order}_dbc [dict get $result drift hd$order] %.2f
}
bench::figure thd_plain_dbc [dict get $result plain thd] %.2f
bench::figure cpu_s_per_cycle [expr {$cpu / $stop}] %.3f
