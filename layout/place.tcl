# Row placement and channel wiring on top of the kit's device generators.
#
# A block is a stack of device rows. Every terminal is lifted on Metal2 to a
# Metal3 track of its net in the channel above its row, and nets that reach
# more than one channel meet on Metal4 risers at the left edge of the block.

namespace eval place {
    variable grid 0.005
    variable pitch 0.6         ;# Metal3 track pitch
    variable gap 1.2           ;# between device outlines, room for the gate via
    variable riser_pitch 0.6
    variable riser_order {}        ;# nets whose risers come first, nearest the devices
    variable riser_tail {}         ;# and those that come last, at the outer edge
    variable riser_spans {}        ;# net -> {x low high points} of the last block's risers
    variable inline_ports {}       ;# ports whose risers may stand among the devices
    variable riser_space {}        ;# net -> more room on both sides of its riser, or {inner outer}
    variable dry 0                 ;# set while a block is laid out without drawing
    variable shield {}             ;# {net shielded...}: a track of net between those nets in a channel
    variable spaced {}             ;# nets whose tracks have no neighbour
    variable busy {}               ;# nets packed first, on the tracks nearest the row
    variable upper {}              ;# nets whose risers run on Metal5
    variable under {}              ;# nets whose tracks pass under the edge risers on Metal2
    variable tracks {}             ;# net -> {y x1 x2} of every track of the last block
    variable base 0.0              ;# bottom of the lowest row
    variable strapped 0            ;# body terminals join their tie strip, not a track
    variable cells {}          ;# generator call -> cell name
    variable folder [file normalize build/layout/cells]
}

proc place::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc place::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} { return }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# CELLS FROM THE GENERATORS

# One cell per distinct call, saved once, so that its contacts can be read back.
proc place::cell {generator parameters} {
    variable cells
    variable folder
    if {[string match *mos $generator]} {
        set parameters [dict merge {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 full_metal 1} $parameters]
    }
    set key [list $generator $parameters]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    file mkdir $folder
    addpath $folder
    set edited [cellname list self]
    load $name
    save $folder/$name.mag
    load $edited
    dict set cells $key $name
    return $name
}

# Rectangles of some layers in a saved cell, in um about its origin.
proc place::shapes {name layers} {
    variable folder
    set scale 0.01
    set found {}
    set section ""
    set handle [open $folder/$name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[lsearch $layers $section] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $found
}

proc place::extent {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach one $boxes {
        lassign $one a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Contact strips merged by their centre in x, from the left.
proc place::strips {boxes} {
    set columns {}
    foreach one $boxes {
        lassign $one x1 y1 x2 y2
        set key [format %.3f [expr {($x1 + $x2) / 2.0}]]
        dict lappend columns $key $one
    }
    set result {}
    foreach key [lsort -real [dict keys $columns]] {
        lappend result [extent [dict get $columns $key]]
    }
    return $result
}

# DEVICES

# A device is {name generator parameters nets}. MOS nets are {d g s}; the bulk
# comes from the row. Resistor nets are {a b}, capacitor nets {top bottom}.
# Returns the outline about the origin and the terminals {net x y kind}.
proc place::footprint {device} {
    lassign $device name generator parameters nets
    set cell [cell $generator $parameters]
    set outline [extent [shapes $cell {nwell ndiff pdiff ndiffc pdiffc poly polycont metal1 ppolyres pres psd nsd}]]
    set terminals {}
    if {[string match *mos $generator]} {
        lassign $nets drain gate source
        lassign [extent [shapes $cell polycont]] gx1 gy1 gx2 gy2
        set index 0
        foreach strip [strips [shapes $cell {ndiffc pdiffc}]] {
            lassign $strip x1 y1 x2 y2
            set net [expr {$index % 2 ? $source : $drain}]
            # The via sits at the top of the contact, clear of the gate's Metal1,
            # which keeps the Metal2 lift over the device short.
            set y [expr {min($y2 + 0.04 - 0.15, $gy1 - 0.2 - 0.15)}]
            lappend terminals [list $net [expr {($x1 + $x2) / 2.0}] $y diffusion]
            incr index
        }
        # The gate's Metal1 leaves sideways above the source and drain Metal1.
        set clear [tcl::mathfunc::max {*}[lmap one [shapes $cell {ndiffc pdiffc}] {lindex $one 3}]]
        set clear [tcl::mathfunc::max {*}[lmap one $terminals {expr {[lindex $one 2] + 0.15}}] [expr {$clear + 0.05}]]
        set gy [expr {max(($gy1 + $gy2) / 2.0, $clear + 0.19 + 0.1)}]
        lappend terminals [list $gate $gx2 $gy gate]
    } elseif {$generator eq "rppd"} {
        lassign $nets first second
        set heads [lsort -real -index 1 [shapes $cell polycont]]
        lassign [lindex $heads end] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set offset [expr {$width > 1.2 ? 0.45 : 0}]
        lappend terminals [list $first [expr {($x1 + $x2) / 2.0 + $offset}] [expr {($y1 + $y2) / 2.0}] head]
        lassign [lindex $heads 0] x1 y1 x2 y2
        lappend terminals [list $second [expr {($x1 + $x2) / 2.0 - $offset}] [expr {($y1 + $y2) / 2.0}] head]
    }
    return [list $cell $outline $terminals]
}

# Magic's "90" turns a cell clockwise.
proc place::turn {orientation x y} {
    switch -- $orientation {
        90 { return [list $y [expr {-$x}]] }
        default { return [list $x $y] }
    }
}

proc place::turned_outline {orientation outline} {
    lassign $outline x1 y1 x2 y2
    lassign [turn $orientation $x1 $y1] a b
    lassign [turn $orientation $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# WIRES AND VIAS

namespace eval place {
    variable vias {}
    variable pads {}
}

# Cuts are painted last, so that no later metal overwrites a contact.
proc place::via {level x y} {
    variable vias
    variable dry
    if {$dry} { return }
    lappend vias [list $level [snap $x] [snap $y]]
}

proc place::paint_vias {} {
    variable vias
    set lower {1 metal1 2 metal2 3 metal3 4 metal4}
    set upper {1 metal2 2 metal3 3 metal4 4 metal5}
    foreach one $vias {
        lassign $one level x y
        # Lower metal ends along the wire below it, upper metal along the one above.
        if {$level == 1} {
            rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        } elseif {$level == 2} {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
            rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        } elseif {$level == 3} {
            rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
            rect metal5 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        }
    }
    foreach one $vias {
        lassign $one level x y
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set vias {}
}

# Metal4 pad and Via4 from a track's Via3 up to a Metal5 riser at (x, y). The
# pad is 0.8 um long for the minimum area of Metal4.
proc place::lift {x y} {
    vertical metal4 $x [expr {$y - 0.4}] [expr {$y + 0.4}]
    via 4 $x $y
}

proc place::vertical {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc place::horizontal {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# ROWS

# Places a row of devices from x0 with its outlines' bottoms at y0. kind is n
# (substrate tie below), p (n-well and well tie above, well net given), or
# plain. Returns {top terminals}, terminals as {net x y}.
proc place::row {devices x0 y0 kind {well_net ""} {orientation 0}} {
    variable gap
    set x $x0
    set top $y0
    set terminals {}
    set right $x0
    foreach device $devices {
        lassign [footprint $device] cell outline local
        lassign [turned_outline $orientation $outline] x1 y1 x2 y2
        set origin_x [expr {$x - $x1}]
        set origin_y [expr {$y0 - $y1}]
        variable dry
        if {!$dry} {
            box values 0 0 0 0
            getcell $cell {*}[expr {$orientation eq "0" ? "" : $orientation}] child 0 0 parent [snap $origin_x]um [snap $origin_y]um
        }
        set top [expr {max($top, $origin_y + $y2)}]
        foreach terminal $local {
            lassign $terminal net tx ty kind
            lassign [turn $orientation $tx $ty] tx ty
            set px [expr {$origin_x + $tx}]
            set py [expr {$origin_y + $ty}]
            if {$kind eq "gate"} {
                # Gate via beside the device, clear of its source and drain lifts.
                set gx [expr {$origin_x + $x2 + 0.5}]
                horizontal metal1 $py [expr {$px - 0.1}] $gx
                set px $gx
            }
            if {$kind eq "diffusion"} {
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
            } elseif {$kind eq "head"} {
                rect metal1 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
            }
            via 1 $px $py
            lappend terminals [list $net [snap $px] [snap $py]]
        }
        set right [expr {$origin_x + $x2}]
        set x [expr {$right + $gap}]
    }
    return [list $top $terminals $right]
}

# Channel wiring: lifts every terminal to a Metal3 track of its net above top.
# shared lists nets that continue on a riser; risers is {net x}. Returns the
# channel top and the tracks {net y x1 x2}.
proc place::channel {terminals bottom risers} {
    variable pitch
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {[dict exists $risers $net]} {
            lassign [dict get $spans $net] x1 x2
            set rx [dict get $risers $net]
            dict set spans $net [list [expr {min($x1, $rx)}] [expr {max($x2, $rx)}]]
        }
    }
    # Tracks are long enough for the minimum area of Metal3.
    dict for {net span} $spans {
        lassign $span x1 x2
        if {$x2 - $x1 < 0.5} { dict set spans $net [list $x1 [expr {$x1 + 0.5}]] }
    }
    # The shield track runs from its riser as far as the furthest shielded
    # track. Its riser stands between theirs, so it is packed between them.
    variable shield
    set shielded [lmap net [lrange $shield 1 end] {expr {[dict exists $spans $net] ? $net : [continue]}}]
    if {[llength $shielded] > 1} {
        set net [lindex $shield 0]
        set x2 [tcl::mathfunc::max {*}[lmap one $shielded {lindex [dict get $spans $one] 1}]]
        set rx [dict get $risers $net]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 old
            set x2 [expr {max($x2, $old)}]
        }
        dict set spans $net [list $rx $x2]
    }
    # Left-edge packing of the spans onto tracks, the busy nets first, so that
    # they take the tracks nearest the row. A spaced net keeps the tracks on
    # either side of its own empty along its span.
    variable spaced
    variable busy
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    # A channel with a shielded net is packed in x order alone, which keeps
    # the shield's track between theirs.
    if {[llength $shielded] == 0} {
        set order [concat [lmap span $order {expr {[lindex $span 0] in $busy ? $span : [continue]}}] \
            [lmap span $order {expr {[lindex $span 0] in $busy ? [continue] : $span}}]]
    }
    set used {}
    set tracks {}
    foreach span $order {
        lassign $span net x1 x2
        set wide [expr {$net in $spaced}]
        set slot -1
        for {set index 0} {$slot < 0} {incr index} {
            set clear 1
            for {set near [expr {$index - $wide}]} {$near <= $index + $wide} {incr near} {
                if {$near < 0 || $near >= [llength $used]} { continue }
                foreach taken [lindex $used $near] {
                    lassign $taken a b
                    if {$b + 0.6 >= $x1 && $a - 0.6 <= $x2} { set clear 0 }
                }
            }
            if {$clear} { set slot $index }
        }
        while {[llength $used] <= $slot + $wide} { lappend used {} }
        for {set near [expr {max(0, $slot - $wide)}]} {$near <= $slot + $wide} {incr near} {
            lset used $near [concat [lindex $used $near] [list [list $x1 $x2]]]
        }
        set y [snap [expr {$bottom + 0.4 + $slot * $pitch}]]
        dict set tracks $net [list $y $x1 $x2]
    }
    # An underpass leaves its riser on Metal2 and rises to Metal3 just inside
    # the innermost edge riser, so that it meets no riser on the adjacent layer.
    variable under
    dict for {net track} $tracks {
        lassign $track y x1 x2
        if {$net in $under && [dict exists $risers $net]} {
            set rx [dict get $risers $net]
            set x1 [expr {[tcl::mathfunc::max {*}[lmap {other x} $risers {expr {$x < 0 ? $x : [continue]}}]] + 1.0}]
            horizontal metal2 $y $rx $x1
            horizontal metal3 $y [expr {$rx - 0.375}] [expr {$rx + 0.375}]
            via 2 $rx $y
            via 2 $x1 $y
        }
        horizontal metal3 $y [expr {$x1 - 0.145}] [expr {$x2 + 0.145}]
        if {[dict exists $risers $net]} {
            via 3 [dict get $risers $net] $y
        }
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        set ty [lindex [dict get $tracks $net] 0]
        vertical metal2 $x [expr {$y - 0.145}] [expr {$ty + 0.145}]
        via 2 $x $ty
    }
    set top [expr {$bottom + 0.4 + [llength $used] * $pitch + 0.2}]
    return [list $top $tracks]
}

# Terminals of net joined on Metal2 straight to the tie strip at y, so that
# they take no track. Returns the other terminals.
proc place::strap {terminals net y} {
    variable strapped
    if {!$strapped} { return $terminals }
    set rest {}
    foreach terminal $terminals {
        lassign $terminal name x ty
        if {$name ne $net} {
            lappend rest $terminal
            continue
        }
        vertical metal2 $x [expr {min($ty, $y) - 0.145}] [expr {max($ty, $y) + 0.145}]
        # The strip can end short of the last gate's via, so Metal1 reaches back to it.
        horizontal metal1 $y [expr {$x - 0.6}] $x 0.3
        via 1 $x $y
    }
    return $rest
}

# A substrate or well tie strip from x1 to x2 centred on y, tied on Metal1 to
# the riser of its net at rx.
proc place::tie {kind x1 x2 y rx} {
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    horizontal metal1 $y [expr {$rx - 0.105}] $x2 0.3
    # Pads long enough for the minimum area of Metal2 and Metal3.
    horizontal metal2 $y [expr {$rx - 0.1}] [expr {$rx + 0.5}] 0.29
    horizontal metal3 $y [expr {$rx - 0.1}] [expr {$rx + 0.5}] 0.29
    via 1 $rx $y
    via 2 $rx $y
    via 3 $rx $y
}

proc place::label_on {layer x y name} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

# BLOCKS

# Draws a block into the cell being edited. rows are {kind well devices
# orientation indent}, from the bottom, with kind n, p or r (resistors on the
# substrate), and indent the start of an n or r row. ports get a
# label on their riser; through lists nets whose risers run from 0 to height.
# Returns {width height risers}.
proc place::block {rows ports {through {}} {height 0}} {
    variable riser_pitch
    set uses {}
    foreach row $rows {
        lassign $row kind well devices
        set nets [list [expr {$kind eq "p" ? $well : "vss"}]]
        if {$kind eq "w"} {
            set nets {}
            foreach inner $devices {
                lassign $inner body members
                lappend nets $body
                foreach device $members { lappend nets {*}[lindex $device 3] }
            }
        } elseif {$kind eq "i"} {
            set nets [list $well]
            foreach inner $devices {
                lassign $inner body members
                lappend nets $body
                foreach device $members { lappend nets {*}[lindex $device 3] }
            }
        }
        foreach device [expr {$kind in {i w} ? {} : $devices}] {
            lappend nets {*}[lindex $device 3]
        }
        foreach net [lsort -unique $nets] {
            dict incr uses $net
        }
    }
    set shared [lsort -unique [concat $ports $through [dict keys [dict filter $uses script {net count} {expr {$count > 1}}]]]]
    set shared [lsort -unique [concat $shared [lmap row $rows {expr {[lindex $row 0] in {p i} ? [lindex $row 1] : [lindex $row 0] eq "w" ? [continue] : "vss"}}]]]
    variable riser_order
    set first [lmap net $riser_order {expr {$net in $shared ? $net : [continue]}}]
    variable riser_tail
    set last [lmap net $riser_tail {expr {$net in $shared ? $net : [continue]}}]
    set shared [concat $first [lmap net $shared {expr {$net in $first || $net in $last ? [continue] : $net}}] $last]
    set risers {}
    set index 0
    foreach net $shared {
        dict set risers $net [expr {-1.0 - $index * $riser_pitch}]
        incr index
    }
    # A dry run finds the terminals, then nets that stay within the block get
    # their risers among their devices rather than at the edge.
    variable dry
    variable inline_ports
    set dry 1
    lassign [lay $rows $risers] y width reach found
    set dry 0
    set left [concat $through [lmap net $ports {expr {$net in $inline_ports ? [continue] : $net}}]]
    foreach row $rows {
        lassign $row kind well
        lappend left [expr {$kind in {p i} ? $well : $kind eq "w" ? "" : "vss"}]
    }
    set inline [place_risers $found $left]
    variable riser_space
    set x -1.0
    set risers {}
    foreach net $shared {
        if {[dict exists $inline $net]} {
            dict set risers $net [dict get $inline $net]
            continue
        }
        set room [expr {[dict exists $riser_space $net] ? [dict get $riser_space $net] : 0.0}]
        lassign [concat $room $room] inner outer
        set x [expr {$x - $inner}]
        dict set risers $net [snap $x]
        set x [expr {$x - $riser_pitch - $outer}]
    }
    lassign [lay $rows $risers] y width reach found
    if {$height > $y} { set y $height }
    variable block_state [list $risers $reach $ports $through $y]
    return [list $width $y $risers]
}

# Lays out the rows from y = 0 with the risers given. Returns {top width reach
# terminals}, reach as net -> track heights, terminals as one list a row.
proc place::lay {rows risers} {
    variable tracks
    variable base
    set tracks {}
    set found {}
    set reach {}
    set y $base
    set width 0.0
    foreach row $rows {
        lassign $row kind well devices orientation indent
        if {$orientation eq ""} { set orientation 0 }
        if {$indent eq ""} { set indent 0.0 }
        if {$kind eq "p"} {
            lassign [row $devices 0.0 [expr {$y + 0.8}] p $well $orientation] top terminals right
            set strip [expr {$top + 0.8}]
            set terminals [strap $terminals $well $strip]
            tie p -0.4 $right $strip [dict get $risers $well]
            rect nwell -0.8 $y [expr {$right + 0.6}] [expr {$strip + 0.6}]
            set netted [list $well $strip]
            set top [expr {$strip + 1.2}]
        } elseif {$kind eq "w"} {
            lassign [wells $devices $y $orientation] top terminals right
            set netted {}
        } elseif {$kind eq "i"} {
            lassign [isolated $devices $y $well [dict get $risers $well] $orientation] top terminals right strip
            set netted [list $well $strip]
        } else {
            set strip [expr {$y + 0.4}]
            lassign [row $devices $indent [expr {$strip + 0.8}] $kind "" $orientation] top terminals right
            set terminals [strap $terminals vss $strip]
            tie n -0.4 $right $strip [dict get $risers vss]
            set netted [list vss $strip]
            set top [expr {$top + 0.4}]
        }
        set width [expr {max($width, $right)}]
        lassign [channel $terminals $top $risers] y laid
        dict for {net track} $laid {
            if {[dict exists $risers $net]} { dict lappend reach $net [lindex $track 0] }
            dict lappend tracks $net $track
        }
        if {[llength $netted]} {
            lassign $netted net strip
            dict lappend reach $net $strip
        }
        lappend found $terminals
    }
    return [list $y $width $reach $found]
}

# Risers of nets that stay inside the block, each near the middle of its
# terminals and at least a riser pitch from any other whose rows it shares.
proc place::place_risers {found left} {
    variable riser_pitch
    set rows {}
    set xs {}
    set index 0
    foreach terminals $found {
        foreach terminal $terminals {
            lassign $terminal net x
            if {$net in $left} { continue }
            dict lappend rows $net $index
            dict lappend xs $net $x
        }
        incr index
    }
    set order {}
    dict for {net list} $rows {
        set low [tcl::mathfunc::min {*}$list]
        set high [tcl::mathfunc::max {*}$list]
        if {$low == $high} { continue }
        lappend order [list $net $low $high]
    }
    set placed {}
    set result {}
    foreach entry [lsort -integer -decreasing -command {apply {{a b} {expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $order] {
        lassign $entry net low high
        set list [dict get $xs $net]
        set want [expr {[tcl::mathfunc::double [expr [join $list +]]] / [llength $list]}]
        for {set step 0} {$step < 400} {incr step} {
            set x [snap [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]]
            if {$x < 0} { continue }
            set clear 1
            foreach other $placed {
                lassign $other ox olow ohigh
                if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < $riser_pitch - 1e-6} { set clear 0; break }
            }
            if {$clear} { break }
        }
        lappend placed [list $x $low $high]
        dict set result $net $x
    }
    return $result
}

# Risers, port labels and vias of the block drawn last. more adds {net y}
# points that a riser must reach.
proc place::finish {{more {}}} {
    variable block_state
    variable riser_spans
    variable upper
    set riser_spans {}
    lassign $block_state risers reach ports through height
    foreach {net point} $more {
        dict lappend reach $net $point
    }
    dict for {net x} $risers {
        set points [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {[lsearch $through $net] >= 0} { lappend points 0.0 $height }
        if {[llength $points] == 0} { continue }
        set low [expr {[tcl::mathfunc::min {*}$points] - 0.145}]
        set high [expr {max([tcl::mathfunc::max {*}$points] + 0.145, $low + 0.8)}]
        set layer metal4
        if {$net in $upper} {
            set layer metal5
            foreach point $points { lift $x $point }
        }
        vertical $layer $x $low $high
        dict set riser_spans $net [list $x $low $high [lsort -real $points]]
        if {[lsearch $ports $net] >= 0} { label_on $layer $x [expr {$high - 0.3}] $net }
    }
    paint_vias
}

# SCHEMATIC

# Devices of one subcircuit of a SPICE file: name -> {model nets parameters}.
proc place::subcircuit {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        regsub {[;$].*$} $line {} line
        if {[string match {\**} [string trim $line]]} { continue }
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside ""
    set circuits {}
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            dict set circuits $inside ports [lrange $words 2 end]
            dict set circuits $inside devices {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string match x* [lindex $words 0]]} {
            set values {}
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set values $key $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            dict set circuits $inside devices [lindex $words 0] [list $model [lrange $nodes 0 end-1] $values]
        }
    }
    return [flatten $circuits [string tolower $name] {} ""]
}

# Leaf devices of a subcircuit, named instance.device, with inner nets named
# instance.net and ports on the nets of the level above.
proc place::flatten {circuits name outer prefix} {
    set ports [dict get $circuits $name ports]
    set found {}
    dict for {device entry} [dict get $circuits $name devices] {
        lassign $entry model nodes values
        set nets [lmap node $nodes {
            set at [lsearch $ports $node]
            expr {$at >= 0 && [llength $outer] ? [lindex $outer $at] : "$prefix$node"}
        }]
        if {[dict exists $circuits $model]} {
            set found [dict merge $found [flatten $circuits $model $nets "$prefix$device."]]
        } else {
            dict set found $prefix$device [list $model $nets $values]
        }
    }
    return $found
}

proc place::microns {value} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)} $value -> number unit]} {
        return [expr {$number * ($unit eq "" ? 1e6 : [dict get $scale $unit])}]
    }
    error "cannot read the size $value"
}

# A row entry {name generator parameters nets} for a device of the schematic,
# with its body checked against the row's.
proc place::from_schematic {devices name body {extra {}}} {
    if {![dict exists $devices $name]} { error "$name is not in the schematic" }
    lassign [dict get $devices $name] model nodes values
    if {[string match sg13_lv_?mos $model]} {
        lassign $nodes drain gate source bulk
        if {$bulk ne $body} { error "$name has its body on $bulk, not on the row's $body" }
        set fingers [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
        set width [snap [expr {double([microns [dict get $values w]]) / $fingers}]]
        set parameters [list w $width l [microns [dict get $values l]] nf $fingers]
        if {$fingers > 1} { lappend parameters conn_gates 1 }
        return [list $name $model [concat $parameters $extra] [list $drain $gate $source]]
    } elseif {$model eq "rppd"} {
        lassign $nodes first second
        set parameters [list w [microns [dict get $values w]] l [microns [dict get $values l]] m 1 nx 1 bar 0 guard 0 vias 0]
        return [list $name rppd [concat $parameters $extra] [list $first $second]]
    }
    error "$name is a $model, which the layout does not draw"
}

# Isolated p-wells side by side in one nBuLay, framed and parted by an n-well
# tied to well_net. wells are {body devices}; each well's substrate tie is a
# terminal of its body net. Returns {top terminals right ring_tie_y}.
proc place::isolated {wells y0 well_net rx orientation} {
    set ring 1.2
    set margin 0.6
    set ring_tie [expr {$y0 + $ring / 2}]
    set inner [expr {$y0 + $ring}]
    set strip [expr {$inner + $margin + 0.2}]
    set x [expr {0.0}]
    set terminals {}
    set top $strip
    set edges {}
    foreach well $wells {
        lassign $well body devices
        set left [expr {$x + $ring}]
        lassign [row $devices [expr {$left + 1.4}] [expr {$strip + 0.8}] n "" $orientation] high found right
        set found [strap $found $body $strip]
        set right [expr {$right + 1.2}]
        rect psd [expr {$left + $margin}] [expr {$strip - 0.2}] [expr {$right - $margin}] [expr {$strip + 0.2}]
        rect psc [expr {$left + $margin + 0.1}] [expr {$strip - 0.08}] [expr {$right - $margin - 0.1}] [expr {$strip + 0.08}]
        horizontal metal1 $strip [expr {$left + $margin}] [expr {$right - $margin}] 0.3
        via 1 [expr {$left + 0.9}] $strip
        lappend found [list $body [snap [expr {$left + 0.9}]] [snap $strip]]
        lappend terminals {*}$found
        set top [expr {max($top, $high)}]
        lappend edges $left $right
        set x $right
    }
    set inner_top [expr {$top + $margin}]
    set outer_right [expr {$x + $ring}]
    set outer_top [expr {$inner_top + $ring}]
    rect nwell 0 $y0 $outer_right $outer_top
    foreach {left right} $edges {
        rect pwell $left $inner $right $inner_top
    }
    rect dnwell 0.4 [expr {$y0 + 0.4}] [expr {$outer_right - 0.4}] [expr {$outer_top - 0.4}]
    # Ring tie along the bottom
    tie p 0.4 [expr {$outer_right - 0.4}] $ring_tie $rx
    return [list [expr {$outer_top + 0.4}] $terminals $outer_right $ring_tie]
}

# PMOS in separate n-wells side by side, each with its tie strip above as a
# terminal of its body net. Returns {top terminals right}.
proc place::wells {groups y0 orientation} {
    set x 0.0
    set top $y0
    set terminals {}
    set strips {}
    foreach group $groups {
        lassign $group body devices
        lassign [row $devices [expr {$x + 1.0}] [expr {$y0 + 0.8}] p $body $orientation] high found right
        lappend strips [list $body $x $right $found]
        set top [expr {max($top, $high)}]
        set x [expr {$right + 0.6 + 1.9}]
    }
    set strip [expr {$top + 0.8}]
    foreach one $strips {
        lassign $one body left right found
        lappend terminals {*}[strap $found $body $strip]
        rect nsd [expr {$left + 0.3}] [expr {$strip - 0.2}] [expr {$right + 0.3}] [expr {$strip + 0.2}]
        rect nsc [expr {$left + 0.4}] [expr {$strip - 0.08}] [expr {$right + 0.2}] [expr {$strip + 0.08}]
        horizontal metal1 $strip [expr {$left + 0.3}] [expr {$right + 0.3}] 0.3
        rect nwell $left $y0 [expr {$right + 0.6}] [expr {$strip + 0.6}]
        via 1 [expr {$left + 0.5}] $strip
        lappend terminals [list $body [snap [expr {$left + 0.5}]] [snap $strip]]
    }
    return [list [expr {$strip + 1.2}] $terminals [expr {$x - 2.5}]]
}
