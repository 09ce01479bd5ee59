source [file join [file dirname [file normalize [info script]]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join build datasheet]
set fs 20000.0

# ARGUMENTS
# The transistor points of the response plots: the attenuation at 1 kHz and the
# gain at 100 Hz relative to DC, both in dB, from a sign-off run at tt. With
# -replot the plots are drawn again from the runs already in build/datasheet.
set usage "usage: tclsh scripts/datasheet.tcl \[-replot\] -atten_1k DB -passband_100 DB"
set replot [expr {[lindex $argv 0] eq "-replot"}]
if {$replot} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] % 2} {
    error $usage
}
foreach {key value} $argv {
    if {$key ni {-atten_1k -passband_100} || ![measure::is_number $value]} {
        error "$usage ('$key $value')"
    }
    set transistor([string range $key 1 end]) $value
}
foreach key {atten_1k passband_100} {
    if {![info exists transistor($key)]} {
        error $usage
    }
}
if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed (Debian package gnuplot-nox)"
}
file mkdir $work

# RUNS
# Each signoff sim empties its own folder first.
proc signoff_sim {config bench out} {
    if {!$::replot} {
        puts "signoff sim $config $bench --corner tt -j 1 --out $out"
        exec signoff sim $config $bench --corner tt -j 1 --out $out >@ stdout 2>@ stderr
    }
    set folder [file join $out spec $bench tt]
    if {![file isdirectory $folder]} {
        error "signoff sim left no run folder $folder"
    }
    return $folder
}

set model_run [signoff_sim signoff/lapis.toml model [file join $work model]]
set cal_run [signoff_sim benches/blocks.toml datasheet_cal [file join $work cal]]

# MODEL RESPONSE
# The model bench's tones cover 1 to 100 Hz and 1 to 9.98 kHz. The gap between
# is filled on the bench's own parameters with tones every 20 Hz, and a set of
# 20 tones a decade covers the whole range. A log tone is moved to the nearest
# frequency that holds a whole number of periods in its window of about 2,000
# samples or more. Every record starts from cleared integrators and settles for
# 1,000 samples before its window.
set parameters [file join $model_run model_parameters.txt]
set settle 1000
set level 0.2                       ;# differential DC level, V
set amplitude 0.4                   ;# tone peak, V

set tones {}
for {set f 120} {$f < 1000} {incr f 20} {
    lappend tones [list [expr {double($f)}] 1000]
}
for {set k 0} {$k < 80} {incr k} {
    set nominal [expr {10.0 ** ($k / 20.0)}]
    set periods [expr {max(1, round($nominal * 2000 / $fs))}]
    set count [expr {round($periods * $fs / $nominal)}]
    lappend tones [list [expr {$periods * $fs / $count}] $count]
}

set records {}
foreach sign {1 -1} {
    lappend records [model::level_record [expr {$sign * $level}] [expr {$settle + 1000}]]
}
foreach tone $tones {
    lassign $tone f count
    lappend records [model::tone_record $f $amplitude 0.0 [expr {$settle + $count}] $fs]
}
lassign [model::run $parameters $records $work] outputs
set windows [lmap output $outputs {lrange $output $settle end}]
set dc_gain [expr {([measure::mean [lindex $windows 0]] - [measure::mean [lindex $windows 1]]) / (2.0 * $level)}]
set dc_db [measure::db [expr {abs($dc_gain)}]]

set points {}
foreach tone $tones window [lrange $windows 2 end] {
    set f [lindex $tone 0]
    lappend points [list $f [expr {[measure::db [expr {[model::coherent_tone $window $fs $f] / $amplitude}]] - $dc_db}]]
}
set channel [open [file join $model_run model_response.txt] r]
foreach line [split [string trim [read $channel]] \n] {
    if {[llength $line] != 2 || ![measure::is_number [lindex $line 0]] || ![measure::is_number [lindex $line 1]]} {
        close $channel
        error "model_response.txt: unreadable line '$line'"
    }
    lappend points $line
}
close $channel

# Tones that both sets hold are written once.
set response [file join $work response.txt]
set channel [open $response w]
set previous ""
set written 0
foreach point [lsort -real -index 0 $points] {
    lassign $point f gain
    if {$previous ne "" && abs($f - $previous) < 1e-6 * $f} {
        continue
    }
    puts $channel [format "%.6f %.6f" $f $gain]
    set previous $f
    incr written
}
close $channel
puts "model response: $written tones, DC gain [format %.4f $dc_db] dB"

# PLOTS
set trace [file join $cal_run calibration_trace.txt]
if {![file readable $trace]} {
    error "no calibration trace at $trace"
}

# Reset release and cal_done, in clock cycles, for the markers.
set channel [open $trace r]
set release ""
set done ""
foreach line [split [string trim [read $channel]] \n] {
    if {[string index $line 0] eq "#"} {
        continue
    }
    if {[llength $line] != 9} {
        close $channel
        error "$trace: unreadable line '$line'"
    }
    lassign $line cycle out latch code1 code2 code3 code4 reset cal_done
    if {$release eq "" && !$reset} {
        set release $cycle
    }
    if {$release ne "" && $done eq "" && $cal_done} {
        set done $cycle
    }
}
close $channel
if {$release eq "" || $done eq ""} {
    error "$trace shows no reset release followed by cal_done"
}

set terminal "set terminal pngcairo size 640,400 font 'sans,9' noenhanced"
set plots [dict create response "$terminal
set output 'doc/response.png'
set title 'LAPIS response at tt: model, with whole-circuit points (first biquad extracted)'
set logscale x
set xrange \[1:10000\]
set yrange \[-120:10\]
set xlabel 'Frequency (Hz)'
set ylabel 'Gain relative to DC (dB)'
set grid
set key bottom left
set arrow from 1000,-60 to 10000,-60 nohead dashtype 2 linecolor rgb 'gray40'
set label 'specification, 60 dB under DC from 1 kHz' at 9000,-55 right
plot '$response' using 1:2 with lines linewidth 1.5 title 'model', \\
     '-' using 1:2 with points pointtype 7 pointsize 1.2 title 'whole circuit, extracted first biquad'
100 $transistor(passband_100)
1000 [expr {-$transistor(atten_1k)}]
e
" passband "$terminal
set output 'doc/passband.png'
set title 'LAPIS passband at tt: model, with the whole-circuit point (first biquad extracted)'
set logscale x
set xrange \[1:200\]
set yrange \[-1:0.5\]
set xlabel 'Frequency (Hz)'
set ylabel 'Gain relative to DC (dB)'
set grid
set key bottom left
set arrow from 100,-0.3 to 100,0.3 heads size screen 0.008,90 linecolor rgb 'gray40'
set label 'specification at 100 Hz, -0.3 to 0.3 dB' at 92,0.37 right
plot '$response' using 1:2 with lines linewidth 1.5 title 'model', \\
     '-' using 1:2 with points pointtype 7 pointsize 1.2 title 'whole circuit, extracted first biquad'
100 $transistor(passband_100)
e
" calibration "$terminal
set output 'doc/calibration.png'
set multiplot layout 2,1 title 'LAPIS calibration at tt, whole circuit, first biquad extracted, nominal devices'
set xrange \[0:100\]
set lmargin 9
set rmargin 2
set grid
set key top left horizontal
set arrow 1 from $release, graph 0 to $release, graph 1 nohead dashtype 2 linecolor rgb 'gray40'
set arrow 2 from $done, graph 0 to $done, graph 1 nohead dashtype 2 linecolor rgb 'gray40'
set tmargin 2
set bmargin 1
set format x ''
set ylabel 'mV'
set yrange \[-800:800\]
set label 1 'reset released' at [expr {$release + 0.5}], graph 0.1
set label 2 'cal_done' at [expr {$done + 0.5}], graph 0.1
plot '$trace' using 1:3 with lines linecolor rgb 'gray60' title 'latch input', \\
     '' using 1:2 with lines linewidth 1.5 linecolor rgb 'black' title 'output'
unset label 1
unset label 2
set tmargin 0
set bmargin 3
set format x '%g'
set xlabel 'Clock cycle'
set ylabel 'Trim code'
set yrange \[-17:16\]
set ytics 8
plot for \[ota=1:4\] '$trace' using 1:(column(3 + ota)) with steps linewidth 1.5 title sprintf('ota%d', ota)
unset multiplot
"]

dict for {name script} $plots {
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    set png [file join doc $name.png]
    file delete $png
    exec gnuplot $path >@ stdout 2>@ stderr
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "$png: [file size $png] bytes"
}
