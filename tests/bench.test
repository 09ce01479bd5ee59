package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]

# bench::child_cpu reads the CPU seconds of a shell's children from bash's
# times output; the cpu bench's ratio rests on it.
proc times_file {text} {
    set path [makeFile $text times.txt]
    return $path
}

test child_cpu-1 {user and system seconds of the children, minutes counted} -body {
    bench::child_cpu [times_file "0m0.004s 0m0.001s\n2m3.250s 0m0.750s"]
} -result 124.0

test child_cpu-2 {the shell's own line is not read as its children's} -body {
    bench::child_cpu [times_file "1m0.000s 0m0.000s\n0m1.500s 0m0.250s"]
} -result 1.75

test child_cpu-3 {bash's own output, from a child that used CPU} -body {
    set path [makeFile {} own.times]
    exec bash -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done & wait; times > "$1"} bench $path
    set seconds [bench::child_cpu $path]
    expr {$seconds > 0.05 && $seconds < 60}
} -result 1

test child_cpu-4 {a garbled line fails} -body {
    bench::child_cpu [times_file "0m0.004s 0m0.001s\n2m3.250 0m0.750s"]
} -returnCodes error -match glob -result {unreadable CPU times*}

test child_cpu-5 {a missing children's line fails} -body {
    bench::child_cpu [times_file "0m0.004s 0m0.001s"]
} -returnCodes error -match glob -result {unreadable CPU times*}

test child_cpu-6 {a missing file fails} -body {
    bench::child_cpu [file join [temporaryDirectory] absent.times]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
