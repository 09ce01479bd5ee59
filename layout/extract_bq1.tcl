# EXTRACTION
# Run from build/layout, where lapis_bq1.tcl leaves the drawn cells.
load lapis_bq1
select top cell
file mkdir extracted
extract path extracted
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -p extracted -o lapis_bq1_merged.spice lapis_bq1

# CAPACITOR UNITS
# ext2spice merges transistors only, so units of one capacitor, in parallel
# and of one size, become one instance here.
set file [open lapis_bq1_merged.spice]
set lines [split [string map {"\n+" ""} [read $file]] \n]
close $file

# NET NAMES
# A net inside an OTA instance is written as xa/ts. It becomes xa_ts, as in
# signoff's own extraction, and a bench probes it as xbq1.xa_ts.
set lines [lmap line $lines {string map {/ _} $line}]

set model sky130_fd_pr__cap_mim_m3_1
set units [dict create]
set merged {}
foreach line $lines {
    if {[lindex $line 3] eq $model} {
        set key [lrange $line 1 end]
        if {![dict exists $units $key]} {
            lappend merged [list cap [lindex $line 0] $key]
        }
        dict incr units $key
    } else {
        lappend merged [list line $line]
    }
}

set file [open lapis_bq1_merged.spice w]
foreach entry $merged {
    lassign $entry kind first key
    if {$kind eq "line"} {
        puts $file $first
    } else {
        set count [dict get $units $key]
        puts $file "$first $key m=$count mult=$count"
    }
}
close $file
quit -noprompt
