#-----------------------------------------------------------------------------
# wire.tcl: rectangles, contacts and pins in microns
#-----------------------------------------------------------------------------

namespace eval dolay::wire {
    variable port_order {}
    variable axis       ""

    # Routing grid of the unithd row, in cell coordinates
    variable track_x      0.23
    variable pitch_x      0.46
    variable track_y      0.17
    variable pitch_y      0.34
    variable pin_tracks   3
    variable pin_width    0.17

    # Router's li1 to met1 via: li1 footprint half size, and the clearance from
    # an access point to any met1 of the cell (met1 pad half size plus spacing)
    variable via_half     0.085
    variable clear_x      0.285
    variable clear_y      0.255
    variable met1_width   0.14
}

proc dolay::wire::rect {layer x1 y1 x2 y2} {
    set um dolay::row::um
    set x1 [flip $x1]
    set x2 [flip $x2]
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]
    paint $layer
}

# Mirror image about x = axis of everything drawn by body, which runs in the
# caller's scope. x values inside body stay in the unmirrored frame, so a
# result of body is brought out with flip.
proc dolay::wire::mirrored {at body} {
    variable axis
    if {$axis ne ""} {
        error "mirrored drawing does not nest"
    }
    set axis $at
    try {
        uplevel 1 $body
    } finally {
        set axis ""
    }
}

proc dolay::wire::flip {x} {
    variable axis
    if {$axis eq ""} {
        return $x
    }
    return [expr {([dolay::row::um $axis] * 2 - [dolay::row::um $x]) / 200.0}]
}

#-----------------------------------------------------------------------------
# Contacts
#-----------------------------------------------------------------------------

# Poly contact centred at x y with its li1 pad long in y (or in x with -h).
proc dolay::wire::polycon {x y {orient v}} {
    lassign [expr {$orient eq "h" ? {0.08 0.05} : {0.05 0.08}}] px py
    lassign [expr {$orient eq "h" ? {0.165 0.085} : {0.085 0.165}}] lx ly
    rect poly   [expr {$x - 0.085 - $px}] [expr {$y - 0.085 - $py}] \
                [expr {$x + 0.085 + $px}] [expr {$y + 0.085 + $py}]
    rect locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li1 to met1 contact centred at x y; met1 overhangs 0.06 in y (or x with -h).
proc dolay::wire::mcon {x y {orient v}} {
    lassign [expr {$orient eq "h" ? {0.145 0.115} : {0.115 0.145}}] mx my
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

#-----------------------------------------------------------------------------
# Signal pins on the routing grid
#-----------------------------------------------------------------------------

proc dolay::wire::number {name value} {
    if {![string is double -strict $value]} {
        error "pin $name has '$value' where a number in um belongs"
    }
    return [dolay::row::um $value]
}

# First x track at or right of x
proc dolay::wire::track {x} {
    variable track_x
    variable pitch_x
    set um dolay::row::um
    set k [expr {max(0, int(ceil(double([$um $x] - [$um $track_x]) / [$um $pitch_x])))}]
    return [expr {([$um $track_x] + $k * [$um $pitch_x]) / 200.0}]
}

# met1 tracks whose via footprint lies wholly inside li1 from y1 to y2
proc dolay::wire::covered {y1 y2} {
    variable track_y
    variable pitch_y
    variable via_half
    set um dolay::row::um
    set low  [expr {[$um $y1] + [$um $via_half]}]
    set high [expr {[$um $y2] - [$um $via_half]}]
    set first [expr {int(ceil(double($low - [$um $track_y]) / [$um $pitch_y]))}]
    set result {}
    for {set k [expr {max($first, 0)}]} {1} {incr k} {
        set y [expr {[$um $track_y] + $k * [$um $pitch_y]}]
        if {$y > $high} break
        lappend result [expr {$y / 200.0}]
    }
    return $result
}

# Vertical li1 strip of a signal pin, checked against the grid. Returns its
# rectangle.
proc dolay::wire::strip {name x y1 y2 {width ""}} {
    variable track_x
    variable pitch_x
    variable pin_tracks
    variable pin_width
    if {$width eq ""} { set width $pin_width }
    foreach value [list $x $y1 $y2 $width] { number $name $value }
    set um dolay::row::um

    if {([$um $x] - [$um $track_x]) % [$um $pitch_x] != 0} {
        error "pin $name at x $x um is off the x tracks ($track_x + ${pitch_x}k um)"
    }
    if {[$um $width] < [$um $pin_width]} {
        error "pin $name is $width um wide, under the $pin_width um minimum"
    }
    if {[$um $y2] <= [$um $y1]} {
        error "pin $name runs from y $y1 to $y2 um, which is empty"
    }
    set tracks [covered $y1 $y2]
    if {[llength $tracks] < $pin_tracks} {
        error "pin $name from y $y1 to $y2 um covers [llength $tracks] met1 tracks\
               ([join $tracks {, }]); a pin must cover $pin_tracks"
    }
    set half [expr {[$um $width] / 2.0}]
    return [list [expr {([$um $x] - $half) / 200.0}] [expr {[$um $y1] / 200.0}] \
                 [expr {([$um $x] + $half) / 200.0}] [expr {[$um $y2] / 200.0}]]
}

# Access points of pin strips given as {x1 y1 x2 y2} rectangles
proc dolay::wire::points {strips} {
    set result {}
    foreach box $strips {
        lassign $box x1 y1 x2 y2
        set x [expr {([dolay::row::um $x1] + [dolay::row::um $x2]) / 400.0}]
        foreach y [covered $y1 $y2] {
            lappend result [list $x $y]
        }
    }
    return $result
}

# Pieces of a horizontal met1 rail from x1 to x2, narrowed in y wherever it
# would crowd the via of an access point. Errors when a pin column leaves
# less than the minimum met1 width or splits the rail.
proc dolay::wire::rail_pieces {x1 x2 y1 y2 points} {
    variable clear_x
    variable clear_y
    variable met1_width
    set um dolay::row::um
    foreach value [list $x1 $x2 $y1 $y2] {
        if {![string is double -strict $value]} {
            error "rail has '$value' where a number in um belongs"
        }
    }
    lassign [lsort -integer [list [$um $x1] [$um $x2]]] left right
    lassign [lsort -integer [list [$um $y1] [$um $y2]]] bottom top

    # keep-out boxes that reach the rail
    set boxes {}
    set cuts [list $left $right]
    foreach point $points {
        lassign $point px py
        set bx1 [expr {[$um $px] - [$um $clear_x]}]
        set bx2 [expr {[$um $px] + [$um $clear_x]}]
        set by1 [expr {[$um $py] - [$um $clear_y]}]
        set by2 [expr {[$um $py] + [$um $clear_y]}]
        if {$bx2 <= $left || $bx1 >= $right || $by2 <= $bottom || $by1 >= $top} {
            continue
        }
        lappend boxes [list $bx1 $bx2 $by1 $by2]
        lappend cuts [expr {max($bx1, $left)}] [expr {min($bx2, $right)}]
    }
    set cuts [lsort -integer -unique $cuts]

    # widest free band in each slice between cuts
    set pieces {}
    foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
        set free [list [list $bottom $top]]
        foreach box $boxes {
            lassign $box bx1 bx2 by1 by2
            if {$bx2 <= $from || $bx1 >= $to} continue
            set next {}
            foreach band $free {
                lassign $band b1 b2
                if {$by1 > $b1} { lappend next [list $b1 [expr {min($b2, $by1)}]] }
                if {$by2 < $b2} { lappend next [list [expr {max($b1, $by2)}] $b2] }
            }
            set free $next
        }
        set best {}
        foreach band $free {
            lassign $band b1 b2
            if {$b2 - $b1 >= [$um $met1_width] &&
                ($best eq "" || $b2 - $b1 > [lindex $best 1] - [lindex $best 0])} {
                set best $band
            }
        }
        if {$best eq ""} {
            error "rail at y [expr {$bottom / 200.0}] to [expr {$top / 200.0}] um has no\
                   room for $met1_width um of met1 beside the pins at x\
                   [expr {$from / 200.0}] to [expr {$to / 200.0}] um"
        }
        if {[llength $pieces]} {
            lassign [lrange [lindex $pieces end] 2 3] p1 p2
            set overlap [expr {min($p2, [lindex $best 1]) - max($p1, [lindex $best 0])}]
            if {$overlap < [$um $met1_width]} {
                error "rail at y [expr {$bottom / 200.0}] to [expr {$top / 200.0}] um is\
                       cut by the pins at x [expr {$from / 200.0}] um"
            }
        }
        lappend pieces [list $from $to {*}$best]
    }

    set result {}
    foreach piece $pieces {
        lassign $piece a b c d
        lappend result [lmap value [list $a $c $b $d] {expr {$value / 200.0}}]
    }
    return $result
}

#-----------------------------------------------------------------------------
# Pins
#-----------------------------------------------------------------------------

# Port indices follow the schematic's .SUBCKT order.
proc dolay::wire::reset {ports} {
    variable port_order
    set port_order {}
    foreach name $ports {
        dict set port_order $name [expr {[dict size $port_order] + 1}]
    }
}

proc dolay::wire::pin {name layer x1 y1 x2 y2 direction use {shape ""}} {
    variable port_order
    if {![dict exists $port_order $name]} {
        error "pin $name is not a port of the schematic"
    }
    set um dolay::row::um
    box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]
    label $name c $layer
    port make [dict get $port_order $name]
    port use $use
    port class $direction
    if {$shape ne ""} { port shape $shape }
}
