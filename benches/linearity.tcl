source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# RECORD
# lapis_bq1 alone, fed by lapis_bias and clocked by lapis_clkgen, with trims at
# mid-scale and its input through 10 kOhm a side. It drives the input
# capacitors of the second biquad (22 units a side to vcmo). Each of the nine
# differential DC levels starts from cleared integrators: the input and output
# shorts are held closed for two cycles and released. The restart fit reads the
# settled output from the end of phase 1 of cycles 5 to 60, on the section's
# own pole pair, so the OTAs' nonlinearity is read at the settled output levels
# and not 1.2 time constants in, where the response had reached only 70% of
# them. What the fit leaves of the step scales with the level, so the straight
# line takes it up and not the INL.
set levels {-0.6 -0.45 -0.3 -0.15 0.0 0.15 0.3 0.45 0.6}
set release 2
set first_read 5
set read_cycle 60
set stop [expr {$read_cycle + 1}]
set period $bench::period
set delay $bench::clock_delay

set dir [bench::env DIR]
set deck [file join $dir linearity.sp]
set release_time [expr {[bench::edge_time $release] + 10e-6}]
set rail "0 {vdd} $release_time {vdd} [expr {$release_time + 5e-9}] 0"
set ground "0 0 $release_time 0 [expr {$release_time + 5e-9}] {vdd}"

set runs {}
foreach level $levels number [lsearch -all $levels *] {
    lappend runs "alter vinp dc = [expr {0.9 + $level / 2.0}]" "alter vinn dc = [expr {0.9 - $level / 2.0}]" \
        "tran 100n [bench::edge_time $stop] 0 5u" \
        "wrdata [file join $dir linearity_$number.txt] v(outp) v(outn)" "rusage time" "destroy all"
}

# The bias and the clock generator are the bench's sources, from their
# schematics in cells/, since only the drawn biquad is judged here.
set channel [open $deck w]
puts $channel "* lapis_bq1 static linearity
.include [bench::env HEADER]
.include [bench::env NETLIST]
.include [bench::local_copy cells/lapis_bias.spice]
.include [bench::local_copy cells/lapis_clkgen.spice]

* SUPPLY, BIAS AND CLOCKS
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} $delay 5n 5n [expr {$period / 2.0 - 5e-9}] $period)
rclock clock_source clk 1k
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
xclock vdd 0 clk vdd c1 c1b c2 c2b p1 p1b p2 p2b lapis_clkgen
vib3 ib3 0 {vdd/2}
vib4 ib4 0 {vdd/2}

* SHORTS RELEASED IN CYCLE $release
vshort short_source 0 pwl($rail)
rshort short_source short 1k
vopen open_source 0 pwl($ground)
ropen open_source open 1k

* INPUT THROUGH 10 KOHM A SIDE
vinp source_p 0 0.9
vinn source_n 0 0.9
rinp source_p inp 10k
rinn source_n inn 10k

* SECOND BIQUAD'S INPUT CAPACITORS
xloadp outp vcmo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=22 mult=22
xloadn outn vcmo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=22 mult=22

xdut vdd 0 inp inn outp outn v1p v1n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib1 ib2
+ 0 0 0 0 0 0 0 0 0 0 short open short open short open lapis_bq1

[bench::solver_options]
.control
set num_threads=1
save v(outp) v(outn)
[join $runs \n]
.endc
.end"
close $channel

lassign [bench::ngspice $deck] log analysis wall text cpu
set times {}
foreach {line seconds} [regexp -all -inline -line {Total analysis time \(seconds\) =\s*(\S+)} $text] {
    lappend times $seconds
}
if {[llength $times] != [llength $levels]} {
    error "[llength $times] analysis times for [llength $levels] runs in $log"
}
set pole [lindex [bench::restart_poles] 0]
set outputs {}
foreach level $levels number [lsearch -all $levels *] {
    set rows [measure::read_table [file join $dir linearity_$number.txt] 4]
    set times [measure::column $rows 0]
    set out [lmap p [measure::column $rows 1] n [measure::column $rows 3] {expr {$p - $n}}]
    set samples [measure::sample $times $out [bench::sample_times $first_read $read_cycle]]
    lappend outputs [dict get [measure::restart_fit $samples -poles [list $pole] -pole_error 0] level]
}
lassign [measure::inl $levels $outputs] inl gain
puts "outputs [join $outputs { }] V, gain [format %.4f $gain], CPU $cpu s for [expr {9 * $stop}] cycles"

# FIGURES
bench::figure inl_pct [expr {100.0 * $inl}] %.4f
bench::figure gain [expr {abs($gain)}]
bench::figure cpu_s $cpu %.1f
bench::figure cpu_s_per_cycle [expr {$cpu / (9.0 * $stop)}] %.3f
