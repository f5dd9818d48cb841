# Comparator slice: preamplifier and latch, one device row above another.

namespace eval comparator {
    variable ports {vin tap clk t tb vbn vbp vsw vdda vdd vss}
    # Shared nets run through every slice on Metal4, at the same places. VIN's
    # riser is on Metal5 and is drawn by the core from the first slice to the last.
    variable through {clk vbn vbp vsw vdda vdd vss}
}

# PLACEMENT TABLE
# Each row is {kind body names orientation indent}, from the bottom, indent
# being the start of an n or r row in um. Names are instances of the flattened
# schematic (xlat.xsi1 is XSI1 of the latch). A device added to the schematic
# gets its place here.
#
# The input pairs and XM1/XM2 stand in A B B A order, the fold sinks in
# A B B A A B B A, each part one finger of the schematic's device; the input
# pairs and the sinks have a dummy finger at either end. The loads all lie
# turned the same way. Both input pairs come first in their rows, which keeps
# the VIN tracks short.
#
# The rows follow the signal: PMOS pair, fold sinks, NMOS pair and second
# stage, the loads, then the latch, so that the fast nets cross few rows on
# their way. The output loads stand in rows of their own, indented so that their
# heads lie under the output risers.
proc comparator::rows {} {
    return {
        {w - {{xpre.sp {dummy/xpre.xp1/2 xpre.xp1/2 xpre.xp2/2 xpre.xp2/2 xpre.xp1/2 dummy/xpre.xp1/2}} {xpre.bsp {xpre.xpr}} {vdda {xpre.xpt xpre.xpd xpre.xpb xpre.xpc}}}}
        {n vss {xpre.xnt xpre.xcb xpre.xcd xpre.xc1 xpre.xc2 dummy/xpre.xs1/4 xpre.xs1/4 xpre.xs2/4 xpre.xs2/4 xpre.xs1/4 xpre.xs1/4 xpre.xs2/4 xpre.xs2/4 xpre.xs1/4 dummy/xpre.xs1/4 xpre.xsb xpre.xrt xpre.xmt}}
        {i vdda {{xpre.sn {dummy/xpre.xn1/2 xpre.xn1/2 xpre.xn2/2 xpre.xn2/2 xpre.xn1/2 dummy/xpre.xn1/2 xpre.xns}} {xpre.second {xpre.xm1/2 xpre.xm2/2 xpre.xm2/2 xpre.xm1/2}} {xpre.steer {xpre.xrs xpre.xrn}}}}
        {r vss {xpre.xr1 xpre.xr2} 90}
        {r vss {xpre.xr3} 90 12.0}
        {r vss {xpre.xr4} 90 12.0}
        {n vss {xlat.xst xlat.xsi1 xlat.xsk1 xlat.xsk2 xlat.xsi2 xlat.xsn1 xlat.xsn2 xlat.xba2 xlat.xbb2 xlat.xba4 xlat.xbb4 xlat.xla3 xlat.xla4 xlat.xlb4 xlat.xlb3}}
        {p vdda {xlat.xsr3 xlat.xsr1 xlat.xsp1 xlat.xsp2 xlat.xsr2 xlat.xsr4 xlat.xba1 xlat.xbb1}}
        {p vdd {xlat.xba3 xlat.xbb3 xlat.xla1 xlat.xla2 xlat.xlb2 xlat.xlb1}}
    }
}

# One placed device from a name of the table: NAME is the whole device,
# NAME/K one of K equal parts of its fingers, and dummy/NAME/K a part with
# every terminal on the row's body, which LVS drops as a shorted dummy.
proc comparator::entry {devices name body} {
    set dummy [regsub {^dummy/} $name {} name]
    set parts 1
    regexp {^(.+)/(\d+)$} $name -> name parts
    lassign [place::from_schematic $devices $name $body] device generator parameters nets
    if {$parts > 1} {
        set fingers [dict get $parameters nf]
        if {$fingers % $parts} { error "$name has $fingers fingers, which do not split into $parts" }
        dict set parameters nf [expr {$fingers / $parts}]
        if {$fingers == $parts} { dict unset parameters conn_gates }
    }
    if {$dummy} {
        set nets [list $body $body $body]
        set device dummy/$device
    }
    return [list $device $generator $parameters $nets]
}

# Every device of the schematic is placed, a split one in all its parts.
proc comparator::complete {devices names} {
    set count {}
    set parts {}
    foreach name $names {
        if {[string match dummy/* $name]} { continue }
        set share 1
        regexp {^(.+)/(\d+)$} $name -> name share
        dict incr count $name
        dict set parts $name $share
    }
    foreach name [dict keys $devices] {
        if {![dict exists $count $name]} {
            puts "NOT PLACED $name"
        } elseif {[dict get $count $name] != [dict get $parts $name]} {
            puts "NOT PLACED $name, [dict get $count $name] of [dict get $parts $name] parts"
        }
    }
}

# Draws the slice into the cell being edited. Returns {width height risers}.
proc comparator::draw {schematic top ports through {height 0}} {
    set devices [place::subcircuit $schematic $top]
    set rows {}
    set placed {}
    foreach row [rows] {
        lassign $row kind body names orientation indent
        if {$kind in {i w}} {
            set entries {}
            foreach well $names {
                lassign $well inner members
                lappend entries [list $inner [lmap name $members {entry $devices $name $inner}]]
                lappend placed {*}$members
            }
        } else {
            set entries [lmap name $names {entry $devices $name $body}]
            lappend placed {*}$names
        }
        lappend rows [list $kind $body $entries $orientation $indent]
    }
    complete $devices $placed

    # The n-wells of the bottom row start 1.4 um up, so that they clear the
    # n-well at the top of the slice below by the 1.8 um of NW.b1.
    set place::base 1.4
    set place::strapped 1
    set place::busy {xlat.x1 xlat.x2 xlat.o1 xlat.o2 xlat.st outp outn xpre.midn xpre.midp xpre.foldn xpre.foldp xpre.sn xpre.sp}
    set result [place::block $rows $ports $through $height]
    set place::base 0.0
    set place::strapped 0
    set place::busy {}
    return $result
}
