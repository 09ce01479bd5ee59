# LOAD
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
source $::env(LAPIS_SDC)

# The SPEF is read after the SDC, because OpenSTA times a load set later
# wrongly until the parasitics are read again. The flow extracts one nominal
# set of parasitics, which both corners share.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

proc result {name value} {
    puts "result $name $value"
}

# CONSTRAINTS
# check_setup returns 1 when clean. reset has no input delay on purpose, so
# that check is left out.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
    error "check_setup found unclocked registers, unconstrained endpoints or loops"
}

# SLACK
foreach corner $::env(CORNERS) {
    result setup_$corner [sta::worst_slack -max -corner $corner]
    result hold_$corner [sta::worst_slack -min -corner $corner]
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4
}

# DERATE
# The derate applied is the ratio of the arrival at the end of the worst
# register path, counted from the rising clock edge at 0, with and without the
# derate. Every arc on it, the clock input and tree included, is a cell or net
# delay, so the ratio is the derate that the timer used.
proc path_pins {path_end} {
    lmap point [get_property $path_end points] { get_property $point pin }
}

proc arrival {path_end} {
    get_property [lindex [get_property $path_end points] end] arrival
}

proc worst_register_path {corner side} {
    set ends [find_timing_paths -path_delay $side -corner $corner \
        -rise_from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {![llength $ends]} {
        error "no register path at $corner for $side"
    }
    lindex $ends 0
}

set derated {}
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set path_end [worst_register_path $corner $side]
        dict set derated $corner $side [list [arrival $path_end] [path_pins $path_end]]
    }
}

unset_timing_derate
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        lassign [dict get $derated $corner $side] derated_arrival pins
        set throughs {}
        foreach pin [lrange $pins 0 end-1] {
            lappend throughs -through $pin
        }
        set ends [find_timing_paths -path_delay $side -corner $corner \
            -rise_from [all_registers -clock_pins] {*}$throughs -to [lindex $pins end]]
        if {[llength $ends] != 1} {
            error "the worst $side path at $corner is not found again without the derate"
        }
        set plain [arrival [lindex $ends 0]]
        set ratio [expr {$derated_arrival / $plain}]
        set percent [expr {$side eq "max" ? 100.0 * ($ratio - 1.0) : 100.0 * (1.0 - $ratio)}]
        puts "$corner $side path to [get_full_name [lindex $pins end]]: $derated_arrival ns derated, $plain ns plain"
        result derate_${side}_$corner $percent
    }
}

# CELLS AND AREA
# Fill, tap and decap cells are left out. Clock and hold buffers, tie cells
# and any antenna diodes are counted.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} {
        continue
    }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
result cells $count
result area_um2 $area
result die_um2 [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
result done 1
