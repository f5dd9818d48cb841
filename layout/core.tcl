# Draws the lapseflash core into build/layout/core.gds, or one of its blocks
# alone when LAYOUT_TOP names it (ladder, comparator).

set here [file dirname [file normalize [info script]]]
source $here/place.tcl
source $here/ladder.tcl
source $here/comparator.tcl

set top [expr {[info exists ::env(LAYOUT_TOP)] ? $::env(LAYOUT_TOP) : "core"}]
set comparators 15
set taps {}
for {set k 1} {$k <= $comparators} {incr k} { lappend taps tap$k }

# LADDER
cellname create ladder
load ladder
set place::riser_order {vss vdda wide narrow refn refp bot top}
set place::riser_tail $taps
set place::riser_pitch 1.2
set ladder_ports [concat {refp refn narrow top bot} $taps {vdda vss}]
set rows [list [list r vss [ladder::units]] [list n vss [ladder::nmos]] [list p vdda [ladder::pmos]]]
lassign [place::block $rows $ladder_ports] ladder_width ladder_height ladder_risers
if {$top eq "ladder"} {
    place::finish [ladder::capacitors 0.0 [expr {$ladder_height + 2.0}] $ladder_risers]
} else {
    place::finish
}
set ladder_spans $place::riser_spans

# COMPARATOR SLICE
cellname create comparator
load comparator
# CLKC's riser stands next to the devices and the tap's at the outer edge, so
# that neither the tap nor VIN runs beside the clock. Where a channel carries
# both the tap and VIN, a VSS track runs between them.
set place::riser_order {clk vdd vdda vbn vsw vbp vin vss}
set place::riser_tail {tap}
set place::inline_ports {t tb}
set place::riser_pitch 0.6
set place::riser_space {vin 1.2 clk 0.6}
set place::shield {vss tap vin}

# VIN and the gain nodes keep the tracks beside their own empty, which takes
# about a sixth off their wiring capacitance. With full tracks, comparators 1
# and 15 missed the first decision after a full-scale step.
set place::spaced {vin xpre.midn xpre.midp outp outn}
lassign [comparator::draw circuits/comparator.sp comparator $comparator::ports $comparator::through] slice_width slice_height slice_risers
place::finish
set slice_spans $place::riser_spans
puts "SLICE $slice_width x $slice_height"

if {$top ne "core"} {
    load $top
    gds write build/layout/$top.gds
    quit -noprompt
}

# CORE
cellname create core
load core
box values 0 0 0 0
getcell ladder child 0 0 parent 0 0

# Slices stacked at their own height, so that the shared risers abut. The
# slices' risers start right of the ladder's, which carry the taps upwards.
set outermost [tcl::mathfunc::min {*}[lmap {net span} $slice_spans {lindex $span 0}]]
set slice_x [place::snap [expr {1.0 - $outermost}]]
set slice_y [place::snap [expr {$ladder_height + 4.0}]]
set pitch [place::snap [expr {$slice_height + 0.01}]]
for {set k 1} {$k <= $comparators} {incr k} {
    box values 0 0 0 0
    getcell comparator child 0 0 parent ${slice_x}um [expr {$slice_y + ($k - 1) * $pitch}]um
}
proc slice_riser {net} {
    global slice_spans slice_x
    return [expr {$slice_x + [lindex [dict get $slice_spans $net] 0]}]
}

# Taps: each ladder riser rises to its comparator's lowest tap track.
set tap_y [lindex [dict get $slice_spans tap] 3 0]
for {set k 1} {$k < $comparators + 1} {incr k} {
    if {![dict exists $ladder_spans tap$k]} { continue }
    lassign [dict get $ladder_spans tap$k] x low high
    set y [expr {$slice_y + ($k - 1) * $pitch + $tap_y}]
    place::vertical metal4 $x $high [expr {$y + 0.145}]
    place::horizontal metal3 $y [expr {$x - 0.145}] [slice_riser tap]
    place::via 3 $x $y
}

# Ladder supplies onto the slices' risers, on Metal5 under the first slice
foreach net {vdda vss} y [list [expr {$ladder_height + 1.2}] [expr {$ladder_height + 2.6}]] {
    lassign [dict get $ladder_spans $net] x low high
    set sx [slice_riser $net]
    place::vertical metal4 $x $high [expr {$y + 0.145}]
    place::vertical metal4 $sx [expr {$y - 0.145}] [expr {$slice_y + 0.2}]
    place::horizontal metal5 $y [expr {$x - 0.145}] [expr {$sx + 0.145}]
    place::via 4 $x $y
    place::via 4 $sx $y
}

# End capacitors over the array
set extra [ladder::stacked [expr {[slice_riser vss] + 1.2}] [expr {$slice_y + 2.0}] $ladder_spans [slice_riser vss]]
foreach {net y} $extra {
    if {$net eq "vss"} { continue }
    lassign [dict get $ladder_spans $net] x low high
    place::vertical metal4 $x $high [expr {$y + 0.145}]
}
place::paint_vias

# PORT LABELS
foreach net {refp refn narrow} {
    lassign [dict get $ladder_spans $net] x low high
    place::label_on metal4 $x [expr {$high - 0.3}] $net
}
foreach {net name} {vin vin clk clkc vbn vbn vbp vbp vsw vsw vdda vdda vdd vddd vss vss} {
    place::label_on metal4 [slice_riser $net] [expr {$slice_y + 1.0}] $name
}
set t_y [lindex [dict get $slice_spans t] 3 0]
for {set k 1} {$k <= $comparators} {incr k} {
    place::label_on metal4 [slice_riser t] [expr {$slice_y + ($k - 1) * $pitch + $t_y}] t$k
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "CORE [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
gds write build/layout/core.gds
quit -noprompt
