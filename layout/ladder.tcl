# Reference ladder: 34 rppd units in one row, the range switches and the end capacitors.

namespace eval ladder {
    variable unit {w 2 l 7.5 m 1 nx 1 bar 0 guard 0 vias 0}
}

# Via stack from a top-plate wire down to the Metal4 riser at rx
proc ladder::drop {rx y} {
    place::rect metal5 [expr {$rx - 0.5}] [expr {$y - 0.5}] [expr {$rx + 0.5}] [expr {$y + 0.5}]
    place::rect via5 [expr {$rx - 0.31}] [expr {$y - 0.31}] [expr {$rx + 0.31}] [expr {$y + 0.31}]
    place::via 4 $rx $y
}

# DEVICE TABLE
# Units from the refn end to the refp end. The dummies sit between the core
# string and the segments, so that every core unit has a like neighbour.
proc ladder::units {} {
    set names {}
    for {set k 8} {$k >= 1} {incr k -1} {
        set inner [expr {$k == 1 ? "bot" : "lower[expr {$k - 1}]"}]
        set outer [expr {$k == 8 ? "refn" : "lower$k"}]
        lappend names [list xlower$k $inner $outer]
    }
    lappend names {xdummybottom bot bot}
    for {set k 1} {$k <= 16} {incr k} {
        set low [expr {$k == 1 ? "bot" : "tap[expr {$k - 1}]"}]
        set high [expr {$k == 16 ? "top" : "tap$k"}]
        lappend names [list xunit$k $low $high]
    }
    lappend names {xdummytop top top}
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

# END CAPACITORS
# Two 73 um MIMs side by side from (x0, y0), bottom plates joined on Metal5 and
# tied to the vss riser. Each top plate leaves on TopMetal1 to the north and
# drops through TopVia1 and Via4 onto the riser of its net. Returns the riser
# points {net y} to add.
proc ladder::capacitors {x0 y0 risers {nets {top bot}}} {
    set side 73.0
    set plate [expr {$side / 2 + 0.6}]
    set cell [place::cell cap_cmim [list w $side l $side wmax 80 lmax 80]]
    set points {}
    set centres {}
    foreach net $nets index {0 1} {
        set cx [expr {$x0 + $plate + $index * ($side + 2.0)}]
        set cy [expr {$y0 + $plate}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [place::snap $cx]um [place::snap $cy]um
        lappend centres $cx
    }
    lassign $centres left right
    # Bottom plates and their tie to vss
    place::rect metal5 [expr {$left + $plate - 0.1}] [expr {$y0}] [expr {$right - $plate + 0.1}] [expr {$y0 + 2 * $plate}]
    set tab [expr {$y0 + 4.0}]
    set vss [dict get $risers vss]
    place::horizontal metal5 $tab [expr {$vss - 0.3}] [expr {$left - $plate + 0.1}] 1.0
    place::via 4 $vss $tab
    lappend points vss $tab
    # Top plates
    foreach net $nets cx $centres index {0 1} {
        set rx [dict get $risers $net]
        set y [expr {$y0 + 2 * $plate + 3.0 + $index * 4.0}]
        place::vertical metal6 $cx [expr {$y0 + $plate}] [expr {$y + 0.82}] 1.64
        place::horizontal metal6 $y [expr {$rx - 0.82}] $cx 1.64
        ladder::drop $rx $y
        lappend points $net $y
    }
    return $points
}

# The same two capacitors stacked over the comparators, with the MIM's west
# edge at x0. The joined bottom plates reach west over the vss riser at vss_x
# and drop onto it; the top plates leave west on TopMetal1 to the ladder's
# risers in spans. Returns the points {net y} that the risers must reach.
proc ladder::stacked {x0 y0 spans vss_x {nets {top bot}}} {
    set side 73.0
    set plate [expr {$side / 2 + 0.6}]
    set cell [place::cell cap_cmim [list w $side l $side wmax 80 lmax 80]]
    set cx [expr {$x0 + $side / 2}]
    set points {}
    set centres {}
    foreach net $nets index {0 1} {
        set cy [expr {$y0 + $plate + $index * ($side + 2.0)}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [place::snap $cx]um [place::snap $cy]um
        lappend centres $cy
    }
    lassign $centres low high
    # Bottom plates, joined and widened west over the vss riser
    place::rect metal5 [expr {$vss_x - 0.4}] [expr {$low - $plate}] [expr {$cx + $plate}] [expr {$high + $plate}]
    foreach cy $centres {
        foreach dy {-20 0 20} {
            place::via 4 $vss_x [expr {$cy + $dy}]
            lappend points vss [expr {$cy + $dy}]
        }
    }
    # Top plates
    foreach net $nets cy $centres {
        set rx [lindex [dict get $spans $net] 0]
        set y [expr {$cy + 10.0}]
        place::horizontal metal6 $y [expr {$rx - 0.82}] $cx 1.64
        ladder::drop $rx $y
        lappend points $net $y
    }
    return $points
}
