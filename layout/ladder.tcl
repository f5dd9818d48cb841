# Reference ladder: the core string in a column beside the comparators, the
# segments and range switches in a block below it, and the end capacitors.

namespace eval ladder {
    variable unit {w 2 l 7.5 m 1 nx 1 bar 0 guard 0 vias 0}
    variable wire 2.0          ;# Metal4 of the string's nodes
}

# Via stack from a top-plate wire down to Metal4 at (x, y), with a cut of Via4
# at each offset {dx dy}
proc ladder::drop {x y {cuts {{0 0}}}} {
    lassign [place::extent [lmap cut $cuts {concat $cut $cut}]] x1 y1 x2 y2
    place::rect metal5 [expr {$x + $x1 - 0.5}] [expr {$y + $y1 - 0.5}] [expr {$x + $x2 + 0.5}] [expr {$y + $y2 + 0.5}]
    place::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    foreach cut $cuts {
        lassign $cut dx dy
        place::via 4 [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# SEGMENTS
# Units from the refn end to the refp end, so that bot and top meet in the middle.
proc ladder::segments {} {
    set names {}
    for {set k 8} {$k >= 1} {incr k -1} {
        set inner [expr {$k == 1 ? "bot" : "lower[expr {$k - 1}]"}]
        set outer [expr {$k == 8 ? "refn" : "lower$k"}]
        lappend names [list xlower$k $inner $outer]
    }
    for {set k 8} {$k >= 1} {incr k -1} {
        set inner [expr {$k == 8 ? "top" : "upper$k"}]
        set outer [expr {$k == 1 ? "refp" : "upper[expr {$k - 1}]"}]
        lappend names [list xupper$k $inner $outer]
    }
    variable unit
    return [lmap one $names {
        lassign $one name a b
        list $name rppd $unit [list $a $b]
    }]
}

proc ladder::nmos {} {
    return {
        {xswitchbottomn sg13_lv_nmos {w 3 l 0.13 nf 4 conn_gates 1} {bot wide refn}}
        {xinvertern sg13_lv_nmos {w 0.5 l 0.13 nf 1} {wide narrow vss}}
        {xswitchtopn sg13_lv_nmos {w 4 l 0.13 nf 1} {refp wide top}}
    }
}

proc ladder::pmos {} {
    return {
        {xswitchbottomp sg13_lv_pmos {w 4 l 0.13 nf 1} {bot narrow refn}}
        {xinverterp sg13_lv_pmos {w 1 l 0.13 nf 1} {wide narrow vdda}}
        {xswitchtopp sg13_lv_pmos {w 5 l 0.13 nf 6 conn_gates 1} {refp narrow top}}
    }
}

# CORE STRING

# Length of one unit's poly
proc ladder::length {} {
    variable unit
    lassign [place::extent [place::shapes [place::cell rppd $unit] poly]] x1 low x2 high
    return [expr {$high - $low}]
}

# Head contact up to Metal4, three cuts a level
proc ladder::head {x y} {
    place::rect metal1 [expr {$x - 0.98}] [expr {$y - 0.2}] [expr {$x + 0.98}] [expr {$y + 0.2}]
    foreach layer {metal2 metal3} {
        place::rect $layer [expr {$x - 0.95}] [expr {$y - 0.2}] [expr {$x + 0.95}] [expr {$y + 0.2}]
    }
    foreach dx {-0.6 0 0.6} {
        foreach level {1 2 3} { place::via $level [expr {$x + $dx}] $y }
    }
}

# Units xunit1 to xunit16 up a column at x, one a pitch, unit k with its top
# end at y1 + (k - 1) pitch, and a dummy at each end, gap beyond the last
# unit. Each node of the string is one Metal4 wire from head to head.
# Returns node -> {low high} of those wires.
proc ladder::column {x y1 pitch gap} {
    variable unit
    variable wire
    set cell [place::cell rppd $unit]
    lassign [place::extent [place::shapes $cell poly]] x1 low x2 high
    set length [expr {$high - $low}]
    set reach [expr {[lindex [place::extent [place::shapes $cell polycont]] 3] - 0.08}]
    set tops {}
    lappend tops [expr {$y1 - $length - $gap}]
    for {set k 1} {$k <= 16} {incr k} {
        lappend tops [expr {$y1 + ($k - 1) * $pitch}]
    }
    lappend tops [expr {$y1 + 15 * $pitch + $gap + $length}]
    set heads {}
    foreach top $tops {
        set centre [place::snap [expr {$top - $high}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${centre}um
        set upper [expr {$centre + $reach}]
        set lower [expr {$centre - $reach}]
        ladder::head $x $upper
        ladder::head $x $lower
        lappend heads [list $lower $upper]
    }
    set nodes {}
    dict set nodes bot [list [lindex $heads 0 0] [lindex $heads 1 0]]
    for {set k 1} {$k <= 15} {incr k} {
        dict set nodes tap$k [list [lindex $heads $k 1] [lindex $heads [expr {$k + 1}] 0]]
    }
    dict set nodes top [list [lindex $heads 16 1] [lindex $heads 17 1]]
    dict for {net span} $nodes {
        lassign $span a b
        place::vertical metal4 $x [expr {$a - 0.2}] [expr {$b + 0.2}] $wire
    }
    return $nodes
}

# END CAPACITORS
# One 73 um MIM with its west edge at x0 and its south edge at y0, over the
# comparators. The bottom plate drops at each of drops {x y} onto a vss track
# of Metal3 below. Returns the centre, where the top plate is met on TopMetal1.
proc ladder::capacitor {x0 y0 drops} {
    set side 73.0
    set plate [expr {$side / 2 + 0.6}]
    set cell [place::cell cap_cmim [list w $side l $side wmax 80 lmax 80]]
    set cx [place::snap [expr {$x0 + $side / 2}]]
    set cy [place::snap [expr {$y0 + $plate}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    place::rect metal5 [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
    if {[llength $drops] == 0} { error "the plate at $x0 $y0 has no vss track below it" }
    foreach drop $drops {
        lassign $drop x y
        place::via 3 $x $y
        place::lift $x $y
    }
    return [list $cx $cy]
}
