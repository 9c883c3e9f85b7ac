#-----------------------------------------------------------------------------
# pins.tcl: on-grid access points of the signal pins
#-----------------------------------------------------------------------------

namespace eval dolay::pins {
    # Routing grid in cell coordinates (nm), every flip
    variable x_origin     230
    variable x_pitch      460
    variable y_origin     170
    variable y_pitch      340

    # L1M1_PR: half sizes of the li1 and met1 pads (nm)
    variable li1_half     85
    variable met1_half_x  145
    variable met1_half_y  115

    # Width and spacing rules (nm)
    variable li1_width    170
    variable li1_space    170
    variable met1_space   140

    variable supplies     {VPWR VGND VPB VNB}
    variable orients      {N FS}
}

#-----------------------------------------------------------------------------
# Access report
#-----------------------------------------------------------------------------

# The bench writes one record a line, coordinates in database units:
#   dbu 1000
#   track x li1 230 460 47          axis, layer, origin, step, count
#   inst dlcs1_1 FS 920 2720 19780 2720
#   pin dlcs1_1 FS A
#   point dlcs1_1 FS A 14490 1530   relative to the instance's location
proc dolay::pins::read_report {file} {
    variable orients
    if {![file readable $file]} {
        error "pins: no access report $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set report [dict create dbu {} tracks {x {} y {}} insts {} pins {}]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set where "pins: $file line $number"
        switch -- [lindex $fields 0] {
            dbu {
                if {[llength $fields] != 2 || ![natural [lindex $fields 1]]} {
                    error "$where: cannot parse '$line'"
                }
                if {1000 % [lindex $fields 1] != 0} {
                    error "$where: [lindex $fields 1] database units a micron are not whole nm"
                }
                dict set report dbu [lindex $fields 1]
            }
            track {
                lassign $fields - axis layer origin step count
                if {[llength $fields] != 6 || $axis ni {x y} || ![integer $origin]
                        || ![natural $step] || ![natural $count]} {
                    error "$where: cannot parse '$line'"
                }
                dict with report {
                    dict lappend tracks $axis [list $origin $step $count]
                }
            }
            inst {
                lassign $fields - cell orient x y width height
                if {[llength $fields] != 7 || $orient ni $orients || ![integer $x]
                        || ![integer $y] || ![natural $width] || ![natural $height]} {
                    error "$where: cannot parse '$line'"
                }
                if {[dict exists $report insts [list $cell $orient]]} {
                    error "$where: $cell $orient is placed twice"
                }
                dict set report insts [list $cell $orient] [list $x $y $width $height]
            }
            pin {
                lassign $fields - cell orient pin
                if {[llength $fields] != 4} {
                    error "$where: cannot parse '$line'"
                }
                if {![dict exists $report insts [list $cell $orient]]} {
                    error "$where: pin of $cell $orient, which is not placed"
                }
                if {[dict exists $report pins [list $cell $orient $pin]]} {
                    error "$where: pin $pin of $cell $orient is listed twice"
                }
                dict set report pins [list $cell $orient $pin] {}
            }
            point {
                lassign $fields - cell orient pin x y
                if {[llength $fields] != 6 || ![integer $x] || ![integer $y]} {
                    error "$where: cannot parse '$line'"
                }
                set key [list $cell $orient $pin]
                if {![dict exists $report pins $key]} {
                    error "$where: access point of $cell $orient $pin, which is not listed"
                }
                dict with report {
                    dict lappend pins $key [list $x $y]
                }
            }
            default {
                error "$where: cannot parse '$line'"
            }
        }
    }

    if {[dict get $report dbu] eq ""} {
        error "pins: $file gives no database units"
    }
    foreach axis {x y} {
        if {[dict get $report tracks $axis] eq ""} {
            error "pins: $file gives no $axis tracks"
        }
    }
    if {[dict size [dict get $report insts]] == 0} {
        error "pins: $file places no cell"
    }
    set placed {}
    foreach key [dict keys [dict get $report pins]] {
        dict set placed [lrange $key 0 1] 1
    }
    foreach key [dict keys [dict get $report insts]] {
        if {![dict exists $placed $key]} {
            error "pins: $file lists no signal pin of [join $key { }]"
        }
    }
    dict for {key points} [dict get $report pins] {
        if {[llength $points] == 0} {
            error "pins: no access data for pin [lindex $key 2] of [lindex $key 0]\
                   [lindex $key 1]"
        }
    }
    return $report
}

proc dolay::pins::integer {value} {
    string is entier -strict $value
}

proc dolay::pins::natural {value} {
    expr {[string is entier -strict $value] && $value > 0}
}

proc dolay::pins::on_track {value patterns} {
    foreach pattern $patterns {
        lassign $pattern origin step count
        set offset [expr {$value - $origin}]
        if {$offset >= 0 && $offset % $step == 0 && $offset / $step < $count} {
            return 1
        }
    }
    return 0
}

# On-grid access points of one pin in cell coordinates (nm), the flip undone.
proc dolay::pins::hits {report cell orient pin} {
    set key [list $cell $orient $pin]
    if {![dict exists $report pins $key]} {
        error "pins: the report has no pin $pin of $cell $orient"
    }
    lassign [dict get $report insts [list $cell $orient]] left bottom width height
    set scale [expr {1000 / [dict get $report dbu]}]
    set result {}
    foreach point [dict get $report pins $key] {
        lassign $point x y
        if {[on_track [expr {$left + $x}] [dict get $report tracks x]]
                && [on_track [expr {$bottom + $y}] [dict get $report tracks y]]} {
            if {$orient eq "FS"} {
                set y [expr {$height - $y}]
            }
            lappend result [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    return [lsort -index 1 -integer [lsort -index 0 -integer $result]]
}

# Access points of every pin as {cell orient pin on_grid all}, sorted.
proc dolay::pins::count {report} {
    variable orients
    set rows {}
    dict for {key points} [dict get $report pins] {
        lassign $key cell orient pin
        set on_grid [llength [hits $report $cell $orient $pin]]
        lappend rows [list $cell [lsearch $orients $orient] $pin $on_grid [llength $points]]
    }
    return [lmap row [lsort -index 0 [lsort -index 1 -integer [lsort -index 2 $rows]]] {
        lset row 1 [lindex $orients [lindex $row 1]]
    }]
}

proc dolay::pins::fewest {rows} {
    if {[llength $rows] == 0} {
        error "pins: no pin to count"
    }
    set least {}
    foreach row $rows {
        set value [lindex $row 3]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

proc dolay::pins::table {rows} {
    set lines [list [format "%-10s %-6s %-6s %8s %8s" cell orient pin on_grid points]]
    foreach row $rows {
        lappend lines [format "%-10s %-6s %-6s %8d %8d" {*}$row]
    }
    join $lines \n
}

# Counts the report and prints the table and the figure. Nothing is printed
# unless the whole report reads.
proc dolay::pins::finish {file} {
    set rows  [count [read_report $file]]
    set least [fewest $rows]
    puts [table $rows]
    puts "min_access_points = $least"
    return $least
}

#-----------------------------------------------------------------------------
# LEF geometry
#-----------------------------------------------------------------------------

proc dolay::pins::nm {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
    expr {round($value * 1000.0)}
}

# Macros of a LEF as name -> {size {w h} pins {PIN {use USE layers {LAYER rects}}}
# obs {LAYER rects}}, rectangles as {x1 y1 x2 y2} in nm.
proc dolay::pins::read_lef {file} {
    if {![file readable $file]} {
        error "pins: no LEF $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set macros {}
    set macro {}
    set pin {}
    set layer {}
    set in_obs 0
    set number 0
    foreach line $lines {
        incr number
        set where "pins: $file line $number"
        set fields [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $fields 0] {
            MACRO {
                set macro [lindex $fields 1]
                dict set macros $macro [dict create size {} pins {} obs {}]
            }
            SIZE {
                if {$macro eq "" || [llength $fields] != 4} {
                    error "$where: cannot parse '[string trim $line]'"
                }
                dict set macros $macro size [list [nm [lindex $fields 1] $where] \
                    [nm [lindex $fields 3] $where]]
            }
            PIN {
                set pin [lindex $fields 1]
                dict set macros $macro pins $pin [dict create use SIGNAL layers {}]
            }
            USE {
                if {$pin ne ""} {
                    dict set macros $macro pins $pin use [lindex $fields 1]
                }
            }
            OBS {
                set in_obs 1
            }
            LAYER {
                set layer [lindex $fields 1]
            }
            RECT {
                if {[llength $fields] != 5 || $layer eq ""} {
                    error "$where: cannot parse '[string trim $line]'"
                }
                set rect [lmap value [lrange $fields 1 4] {nm $value $where}]
                lassign $rect x1 y1 x2 y2
                set rect [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                if {$in_obs} {
                    set shapes [dict get $macros $macro obs]
                    dict lappend shapes $layer $rect
                    dict set macros $macro obs $shapes
                } elseif {$pin ne ""} {
                    set layers [dict get $macros $macro pins $pin layers]
                    dict lappend layers $layer $rect
                    dict set macros $macro pins $pin layers $layers
                } else {
                    error "$where: RECT outside a pin or OBS"
                }
            }
            POLYGON {
                error "$where: polygons are not read"
            }
            END {
                set name [lindex $fields 1]
                if {$in_obs && $name eq ""} {
                    set in_obs 0
                    set layer {}
                } elseif {$pin ne "" && $name eq $pin} {
                    set pin {}
                    set layer {}
                } elseif {$macro ne "" && $name eq $macro} {
                    set macro {}
                }
            }
        }
    }
    return $macros
}

proc dolay::pins::tracks {low high origin pitch} {
    set first [expr {int(ceil(double($low - $origin) / $pitch))}]
    set result {}
    for {set track [expr {$origin + $first * $pitch}]} {$track <= $high} {incr track $pitch} {
        lappend result $track
    }
    return $result
}

# Two rectangles violate a spacing when they touch or overlap, or when their
# gap is below it, measured corner to corner where they do not face.
proc dolay::pins::too_close {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    expr {$dx * $dx + $dy * $dy < $space * $space}
}

proc dolay::pins::clear {box rects space} {
    foreach rect $rects {
        if {[too_close $box $rect $space]} {
            return 0
        }
    }
    return 1
}

# Rectangles of one layer in a macro, from OBS and from every pin but one.
proc dolay::pins::others {macro layer pin} {
    set result {}
    dict for {name shapes} [dict get $macro pins] {
        if {$name ne $pin && [dict exists $shapes layers $layer]} {
            lappend result {*}[dict get $shapes layers $layer]
        }
    }
    if {[dict exists $macro obs $layer]} {
        lappend result {*}[dict get $macro obs $layer]
    }
    return $result
}

# On-grid points of one pin from its LEF rectangles, in cell coordinates.
#
# This follows the detailed router's pin access as seen on the cases of
# tests/pins.test. Every x and y track inside a li1 rectangle of the pin,
# edges included, is a candidate, and the via's li1 pad may overhang the
# rectangle. A candidate is kept when the pad keeps li1 spacing from other li1
# and the met1 pad of L1M1_PR or of the turned L1M1_PR_R keeps met1 spacing
# from every met1 of the cell, rails and OBS included. li1 that touches the
# pin is its own node written as obstruction (a LEF written with -pinonly),
# and the router needs no space from it.
proc dolay::pins::grid_points {macros cell pin} {
    variable x_origin
    variable x_pitch
    variable y_origin
    variable y_pitch
    variable li1_half
    variable li1_width
    variable li1_space
    variable met1_half_x
    variable met1_half_y
    variable met1_space
    if {![dict exists $macros $cell]} {
        error "pins: no macro $cell"
    }
    set macro [dict get $macros $cell]
    if {![dict exists $macro pins $pin]} {
        error "pins: $cell has no pin $pin"
    }
    set strips {}
    if {[dict exists $macro pins $pin layers li1]} {
        set strips [dict get $macro pins $pin layers li1]
    }
    set li1 {}
    foreach rect [others $macro li1 $pin] {
        if {[clear $rect $strips 1]} { lappend li1 $rect }
    }
    set met1 [others $macro met1 $pin]

    set points {}
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) < $li1_width} continue
        foreach x [tracks $x1 $x2 $x_origin $x_pitch] {
            foreach y [tracks $y1 $y2 $y_origin $y_pitch] {
                set pad [list [expr {$x - $li1_half}] [expr {$y - $li1_half}] \
                    [expr {$x + $li1_half}] [expr {$y + $li1_half}]]
                if {![clear $pad $li1 $li1_space]} continue
                set fits 0
                foreach {half_x half_y} [list $met1_half_x $met1_half_y \
                        $met1_half_y $met1_half_x] {
                    set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
                        [expr {$x + $half_x}] [expr {$y + $half_y}]]
                    if {[clear $pad $met1 $met1_space]} {
                        set fits 1
                    }
                }
                if {$fits && [list $x $y] ni $points} {
                    lappend points [list $x $y]
                }
            }
        }
    }
    return [lsort -index 1 -integer [lsort -index 0 -integer $points]]
}

proc dolay::pins::signal_pins {macros cell} {
    variable supplies
    set result {}
    dict for {name pin} [dict get $macros $cell pins] {
        if {[dict get $pin use] in {SIGNAL CLOCK} && $name ni $supplies} {
            lappend result $name
        }
    }
    return [lsort $result]
}

#-----------------------------------------------------------------------------
# Pin columns
#-----------------------------------------------------------------------------

# x tracks of one pin that hold an access point candidate, in nm
proc dolay::pins::columns {macro pin} {
    variable x_origin
    variable x_pitch
    variable y_origin
    variable y_pitch
    variable li1_width
    set result {}
    if {![dict exists $macro pins $pin layers li1]} {
        return $result
    }
    foreach strip [dict get $macro pins $pin layers li1] {
        lassign $strip x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) < $li1_width} continue
        if {![llength [tracks $y1 $y2 $y_origin $y_pitch]]} continue
        foreach x [tracks $x1 $x2 $x_origin $x_pitch] {
            if {$x ni $result} { lappend result $x }
        }
    }
    return [lsort -integer $result]
}

# met1 of the cell, the supply pins excepted, whose x extent comes within
# clear_x of the track of a signal pin. Each entry is {cell pin x rect} in um.
# A router via on the pin then has no room to clear it at some y, which a
# count of access points does not show.
proc dolay::pins::column_clear {file {clear_x 285}} {
    variable supplies
    set macros [read_lef $file]
    if {![dict size $macros]} {
        error "pins: $file holds no macro"
    }
    set result {}
    dict for {cell macro} $macros {
        set pins [signal_pins $macros $cell]
        if {![llength $pins]} {
            error "pins: $cell in $file has no signal pin"
        }
        set met1 {}
        dict for {name shapes} [dict get $macro pins] {
            if {$name in $supplies || [dict get $shapes use] in {POWER GROUND}} continue
            if {[dict exists $shapes layers met1]} {
                lappend met1 {*}[dict get $shapes layers met1]
            }
        }
        if {[dict exists $macro obs met1]} {
            lappend met1 {*}[dict get $macro obs met1]
        }
        foreach pin $pins {
            set columns [columns $macro $pin]
            if {![llength $columns]} {
                error "pins: $pin of $cell in $file has no strip on the grid"
            }
            foreach x $columns {
                foreach rect $met1 {
                    lassign $rect x1 y1 x2 y2
                    if {$x1 < $x + $clear_x && $x2 > $x - $clear_x} {
                        lappend result [list $cell $pin [expr {$x / 1000.0}] \
                            [lmap value $rect {expr {$value / 1000.0}}]]
                    }
                }
            }
        }
    }
    return $result
}
