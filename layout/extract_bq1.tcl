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
ext2spice merge none
ext2spice cthresh 0
ext2spice -p extracted -o lapis_bq1_devices.spice lapis_bq1

set file [open lapis_bq1_devices.spice]
set lines [split [string map {"\n+" ""} [read $file]] \n]
close $file

# NET NAMES
# A net inside an OTA instance is written as xa/ts. It becomes xa_ts, as in
# signoff's own extraction, and a bench probes it as xbq1.xa_ts.
set lines [lmap line $lines {string map {/ _} $line}]

# PARALLEL DEVICES
# Magic writes every finger and every capacitor unit as a device of its own.
# Fingers of one size in parallel become one transistor of their total width
# with nf fingers, as in the schematic, so the kit's models pick the finger's
# width bin and draw one mismatch sample for the total area. Magic's own merge
# was not used: it folds devices of other widths into a fractional m, which
# changes their bin, and it gives m, which draws the mismatch of one finger.
# Capacitor units of one capacitor become one instance with m, as in the
# schematic, and with mf and mult at the same count, because the kit's ngspice
# library divides the unit's mismatch by mf and its combined library by mult.
# A value as Magic writes it, with an SPICE scale letter where it is large
# (a perimeter of 1408.94 um comes out as 1.40894k).
proc number {text} {
    set scales {meg 1e6 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|g|k|m|u|n|p|f)?$} $text -> value scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} {
        return $value
    }
    expr {$value * [dict get $scales [string tolower $scale]]}
}

proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set values [string tolower $name] [number $value]
        }
    }
    return $values
}

set groups [dict create]
set order {}
set couplings {}
foreach line $lines {
    set model [lindex $line 5]
    if {[string match X* $line] && [string match sky130_fd_pr__*fet* $model]} {
        lassign $line name drain gate source body
        set values [parameters [lrange $line 6 end]]
        set ends [lsort [list $drain $source]]
        set key [list fet $model $gate $body {*}$ends [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create line [list $name $drain $gate $source $body $model] count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        foreach area {ad as pd ps} {
            dict set groups $key $area [expr {[dict get $groups $key $area] + [dict get $values $area]}]
        }
    } elseif {[string match X* $line] && [lindex $line 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        set key [list cap {*}[lrange $line 1 end]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create line [lrange $line 0 end] count 0]
        }
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    } elseif {[string match C* $line]} {
        lappend couplings [lrange $line 1 3]
    } else {
        lappend order [list text $line]
    }
}

# PARASITIC CAPACITANCE
# A coupling below 1 fF that touches no virtual ground is moved to ground at
# both of its ends, so every net keeps its total capacitance. Each capacitor
# costs a load and a truncation check at every time point: the 1,800 that
# Magic writes made a whole-circuit cycle about 18% slower than the schematic
# one, nearly all of it in these linear elements. Every coupling of the four
# virtual grounds stays, because charge coupled there is an error of the
# filter.
set virtual_grounds {gap gan gbp gbn}
set threshold 1e-15
set capacitance [dict create]
proc add {first second value} {
    global capacitance
    set pair [lsort [list $first $second]]
    if {![dict exists $capacitance $pair]} {
        dict set capacitance $pair 0.0
    }
    dict set capacitance $pair [expr {[dict get $capacitance $pair] + $value}]
}
foreach coupling $couplings {
    lassign $coupling first second text
    set value [number $text]
    if {$value <= 0} {
        continue
    }
    if {$value >= $threshold || "vss" in [list $first $second]
            || $first in $virtual_grounds || $second in $virtual_grounds} {
        add $first $second $value
    } else {
        add $first vss $value
        add $second vss $value
    }
}

set file [open lapis_bq1_merged.spice w]
foreach key $order {
    if {[lindex $key 0] eq "text"} {
        if {[string match .ends* [lindex $key 1]]} {
            # Magic writes its couplings in an order that changes from run to
            # run; sorted, the netlist is the same for the same layout.
            set index 0
            foreach pair [lsort [dict keys $capacitance]] {
                set value [dict get $capacitance $pair]
                puts $file "C[incr index] [join $pair] [format %.6g [expr {$value * 1e15}]]f"
            }
        }
        puts $file [lindex $key 1]
        continue
    }
    set group [dict get $groups $key]
    set count [dict get $group count]
    if {[lindex $key 0] eq "cap"} {
        puts $file "[dict get $group line] m=$count mf=$count mult=$count"
        continue
    }
    lassign [lrange $key end-1 end] width length
    set areas {}
    foreach area {ad pd as ps} {
        lappend areas $area=[format %.6g [dict get $group $area]]
    }
    puts $file "[dict get $group line] [join $areas] w=[format %.6g [expr {$width * $count}]] l=$length nf=$count"
}
close $file
quit -noprompt
