# Draws the lapseflash core into build/layout/core.gds, or one of its blocks
# alone when LAYOUT_TOP names it (segments, comparator).

set here [file dirname [file normalize [info script]]]
source $here/place.tcl
source $here/ladder.tcl
source $here/comparator.tcl

set top [expr {[info exists ::env(LAYOUT_TOP)] ? $::env(LAYOUT_TOP) : "core"}]
set comparators 15

# LADDER SEGMENTS
# The string's bot and top come in at these heights, beside the row of units,
# where the block has no tracks.
set feed_bot 3.0
set feed_top 5.5
set across {{-0.6 0} {0 0} {0.6 0}}       ;# cuts on the column's wide Metal4
set along {{0 -0.5} {0 0} {0 0.5}}        ;# and on a block riser
cellname create segments
load segments
set place::riser_order {vss vdda wide narrow refn refp bot top}
set place::riser_pitch 1.2
set rows [list [list r vss [ladder::segments]] [list n vss [ladder::nmos]] [list p vdda [ladder::pmos]]]
lassign [place::block $rows {refp refn narrow top bot vdda vss}] segments_width segments_height
set feeds {}
foreach cut $along {
    lappend feeds bot [expr {$feed_bot + [lindex $cut 1]}] top [expr {$feed_top + [lindex $cut 1]}]
}
place::finish $feeds
set segment_spans $place::riser_spans

# COMPARATOR SLICE
cellname create comparator
load comparator
# CLKC's riser stands next to the devices and the tap's at the outer edge, so
# that neither the tap nor VIN runs beside the clock. Where a channel carries
# both the tap and VIN, a VSS track runs between them.
set place::riser_order {clk vdd vdda vbn vsw vin vbp vss}
set place::riser_tail {tap}
set place::inline_ports {t tb}
set place::riser_pitch 0.6
# CLKC's extra room is all on its outer side. At the riser pitch the VDD riser
# beside it carried a third of its wiring.
set place::riser_space {vin 1.2 clk {0 1.2}}
set place::shield {vss tap vin}

# VIN and the gain nodes keep the tracks beside their own empty, which takes
# about a sixth off their wiring capacitance. With full tracks, comparators 1
# and 15 missed the first decision after a full-scale step.
set place::spaced {vin xpre.midn xpre.midp outp outn}

# VIN's riser runs on Metal5, with nothing beside it or below it, and its
# tracks pass under the edge risers on Metal2. On Metal4 between vbp and vss
# the riser alone carried about half of VIN's 280 fF of wiring.
set place::upper {vin}
set place::under {vin}
lassign [comparator::draw circuits/comparator.sp comparator $comparator::ports $comparator::through] slice_width slice_height slice_risers
place::finish
set slice_spans $place::riser_spans
set slice_tracks $place::tracks
set place::upper {}
set place::under {}
puts "SLICE $slice_width x $slice_height"

if {$top ne "core"} {
    load $top
    gds write build/layout/$top.gds
    quit -noprompt
}

# CORE
cellname create core
load core

# The string's column stands at x = 0 with the slices' tap risers 2.1 um to
# its right. The segment block sits under the slices, with its outermost
# riser 4 um right of the column.
set column_x 0.0
set top_x -7.5
proc outermost {spans} {
    return [tcl::mathfunc::min {*}[lmap {net span} $spans {lindex $span 0}]]
}
set slice_x [place::snap [expr {$column_x + 2.1 - [outermost $slice_spans]}]]
set slice_y [place::snap [expr {$segments_height + 4.0}]]
set pitch [place::snap [expr {$slice_height + 0.01}]]
for {set k 1} {$k <= $comparators} {incr k} {
    box values 0 0 0 0
    getcell comparator child 0 0 parent ${slice_x}um [expr {$slice_y + ($k - 1) * $pitch}]um
}
proc slice_riser {net} {
    global slice_spans slice_x
    return [expr {$slice_x + [lindex [dict get $slice_spans $net] 0]}]
}

set segments_x [place::snap [expr {$column_x + 4.0 - [outermost $segment_spans]}]]
box values 0 0 0 0
getcell segments child 0 0 parent ${segments_x}um 0
proc segment_riser {net} {
    global segment_spans segments_x
    return [expr {$segments_x + [lindex [dict get $segment_spans $net] 0]}]
}

# CORE STRING
# The dummies stand a few um beyond the end units, as far out as the segment
# block's height allows, rather than a pitch away, which would add about
# 150 um to the core's height.
set length [ladder::length]
set gap [expr {floor(($slice_y - 3 * $length - 0.4) / 2.0)}]
set first_top [expr {$slice_y - $gap - $length}]
ladder::column $column_x $first_top $pitch $gap

# Taps: each node of the string meets its comparator's lowest tap track.
set tap_y [lindex [dict get $slice_spans tap] 3 0]
for {set k 1} {$k <= $comparators} {incr k} {
    set y [expr {$slice_y + ($k - 1) * $pitch + $tap_y}]
    place::horizontal metal4 $y $column_x [expr {[slice_riser tap] + 0.1}] 0.3
}

# Segment supplies onto the slices' risers, on Metal5 under the first slice
foreach net {vdda vss} y [list [expr {$segments_height + 1.2}] [expr {$segments_height + 2.6}]] {
    lassign [dict get $segment_spans $net] x low high
    set x [expr {$segments_x + $x}]
    set sx [slice_riser $net]
    place::vertical metal4 $x $high [expr {$y + 0.145}]
    place::vertical metal4 $sx [expr {$y - 0.145}] [expr {$slice_y + 0.2}]
    place::horizontal metal5 $y [expr {$x - 0.145}] [expr {$sx + 0.145}]
    place::via 4 $x $y
    place::via 4 $sx $y
}

# bot into the block on Metal3
set x [segment_riser bot]
place::horizontal metal3 $feed_bot [expr {$column_x - 0.9}] [expr {$x + 0.145}] 0.6
place::rect metal3 [expr {$x - 0.145}] [expr {$feed_bot - 0.65}] [expr {$x + 0.145}] [expr {$feed_bot + 0.65}]
foreach cut $across {
    place::via 3 [expr {$column_x + [lindex $cut 0]}] $feed_bot
}
foreach cut $along {
    place::via 3 $x [expr {$feed_bot + [lindex $cut 1]}]
}

# VIN RISER
set vin_x [slice_riser vin]
set vin_points [lindex [dict get $slice_spans vin] 3]
set vin_low [expr {$slice_y + [lindex $vin_points 0] - 0.145}]
set vin_high [expr {$slice_y + ($comparators - 1) * $pitch + [lindex $vin_points end] + 0.145}]
place::vertical metal5 $vin_x $vin_low $vin_high

# END CAPACITORS
# The capacitors stand over comparators 3 and 13, not over the end ones. A
# plate adds 2 to 6 fF to the preamplifier's and the latch's nodes below it,
# and with it comparators 1 and 15 missed the first decision after a
# full-scale step, where they have only half an LSB of overdrive.
# The bottom plates begin east of the risers, clear of VIN's Metal5, and
# reach vss through the slice's own vss tracks.
set plate_side 74.2
set plate_x $slice_x
set capacitor_x [expr {$plate_x + 0.6}]
set inset [expr {($pitch - $plate_side) / 2.0}]
proc plate_drops {k} {
    global slice_tracks slice_x slice_y pitch inset plate_side plate_x
    set x [expr {$plate_x + 0.5}]
    set drops {}
    foreach track [dict get $slice_tracks vss] {
        lassign $track y x1 x2
        if {$y > $inset + 1.0 && $y < $inset + $plate_side - 1.0 && $slice_x + $x1 < $x - 0.3 && $slice_x + $x2 > $x + 0.3} {
            lappend drops [list $x [expr {$slice_y + ($k - 1) * $pitch + $y}]]
        }
    }
    return $drops
}
lassign [ladder::capacitor $capacitor_x [expr {$slice_y + 2 * $pitch + $inset}] [plate_drops 3]] cx cy
set y 11.0
place::vertical metal6 $cx $cy [expr {$y - 0.82}] 1.64
place::horizontal metal6 $y [expr {$column_x - 0.82}] [expr {$cx + 0.82}] 1.64
ladder::drop $column_x $y $across

lassign [ladder::capacitor $capacitor_x [expr {$slice_y + 12 * $pitch + $inset}] [plate_drops 13]] cx cy
place::horizontal metal6 [expr {$cy + 10.0}] [expr {$top_x - 1.5}] $cx 3.0

# The top node's wire runs from the column's top end down to the block. It
# carries the string's current, so it is 3 um of TopMetal1, about 9 ohm.
set y [expr {$slice_y + $comparators * $pitch - $length - $gap / 2.0}]
place::horizontal metal6 $y [expr {$top_x - 1.5}] [expr {$column_x + 0.82}] 3.0
ladder::drop $column_x $y $across
place::vertical metal6 $top_x [expr {$y + 1.5}] [expr {$feed_top - 1.5}] 3.0
place::horizontal metal6 $feed_top [expr {$top_x - 1.5}] [expr {[segment_riser top] + 0.82}] 3.0
ladder::drop [segment_riser top] $feed_top $along
place::paint_vias

# PORT LABELS
foreach net {refp refn narrow} {
    lassign [dict get $segment_spans $net] x low high
    place::label_on metal4 [expr {$segments_x + $x}] [expr {$high - 0.3}] $net
}
foreach {net name} {clk clkc vbn vbn vbp vbp vsw vsw vdda vdda vdd vddd vss vss} {
    place::label_on metal4 [slice_riser $net] [expr {$slice_y + 1.0}] $name
}
place::label_on metal5 $vin_x [expr {$vin_low + 0.3}] vin
set t_y [lindex [dict get $slice_spans t] 3 0]
for {set k 1} {$k <= $comparators} {incr k} {
    place::label_on metal4 [slice_riser t] [expr {$slice_y + ($k - 1) * $pitch + $t_y}] t$k
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "CORE [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
gds write build/layout/core.gds
quit -noprompt
