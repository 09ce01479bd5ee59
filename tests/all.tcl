package require tcltest 2.5

# Every file calls cleanupTests, which clears the counts, so they are summed here first.
array set total {Passed 0 Failed 0 Skipped 0}
rename tcltest::cleanupTests tcltest::cleanupFile
proc tcltest::cleanupTests {} {
    foreach key {Passed Failed Skipped} {
        incr ::total($key) $tcltest::numTests($key)
    }
    tcltest::cleanupFile
}

namespace import tcltest::*
tcltest::configure -singleproc 1 {*}$argv
foreach path [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    source $path
}
puts "$total(Passed) passed, $total(Failed) failed, $total(Skipped) skipped"
exit [expr {$total(Failed) > 0 || $total(Passed) == 0}]
