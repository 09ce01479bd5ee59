namespace eval layout {}

# DRAWING PRIMITIVES, UM, ON THE 5 NM GRID

proc layout::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc layout::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
