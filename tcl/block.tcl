#-----------------------------------------------------------------------------
# block.tcl: floorplan, wide cells and taps of the pipeline block
#-----------------------------------------------------------------------------

namespace eval dolay::block {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Row template and the platform's tap pattern (um)
    variable site        0.46
    variable row         2.72
    variable tapless_max 27.14
    variable tap_reach   14.0

    # Die margin around the core: whole sites in x and whole rows in y, so
    # the platform's tracks fall on the cells' own grid
    variable margin_x    10.12
    variable margin_y    10.88

    # Room beside the widest cell for a tap on each side and two sites more
    variable beside      4
}

#-----------------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------------

# Drawn dolay cells: one layout recipe each
proc dolay::block::cells {} {
    variable root
    set cells [lsort [lmap recipe [glob -nocomplain -directory [file join $root cells] *.tcl] {
        file rootname [file tail $recipe]
    }]]
    if {$cells eq ""} {
        error "block: no drawn cell under [file join $root cells]"
    }
    return $cells
}

proc dolay::block::read_text {file what} {
    if {![file readable $file]} {
        error "block: no $what $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Area of the synthesised netlist from Yosys's statistics: the chip area of
# the top module and the count of each cell whose area Yosys did not know
proc dolay::block::synth_area {file} {
    set text [read_text $file "synthesis report"]
    set found [regexp -all -inline -line {^\s*Chip area for (?:top )?module '\\?[^']+':\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "block: $file gives no single chip area of the top module"
    }
    set area [lindex $found 1]
    if {![string is double -strict $area] || $area <= 0} {
        error "block: $file gives chip area '$area'"
    }

    set unknown [lsort -unique [lmap {- name} [regexp -all -inline -line \
        {^\s*Area for cell type \\?(\S+) is unknown!\s*$} $text] { set name }]]
    set boxes {}
    foreach name $unknown {
        set counts [regexp -all -inline -line "^\\s*(\\d+)\\s+-\\s+\\\\?[string map {. \\.} $name]\\s*\$" $text]
        if {[llength $counts] != 2} {
            error "block: $file gives no single count of $name"
        }
        dict set boxes $name [lindex $counts 1]
    }
    return [dict create area $area boxes $boxes]
}

# Width and height of a macro in um, read by the pins LEF reader
proc dolay::block::lef_size {file cell} {
    variable root
    if {[info commands ::dolay::pins::read_lef] eq ""} {
        source [file join $root tcl pins.tcl]
    }
    set macros [dolay::pins::read_lef $file]
    if {![dict exists $macros $cell] || [dict get $macros $cell size] eq ""} {
        error "block: $file gives no SIZE of $cell"
    }
    lmap value [dict get $macros $cell size] { expr {$value / 1000.0} }
}

#-----------------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------------

# Core and die for a cell area at the given utilisation: a square core, at
# least as wide as the widest cell with room for its taps, whole sites wide
# and whole rows high. Returns die and core as {x0 y0 x1 y1} in um.
proc dolay::block::floorplan {area widest {utilisation 0.68}} {
    variable site
    variable row
    variable margin_x
    variable margin_y
    variable beside
    foreach {name value} [list area $area widest $widest utilisation $utilisation] {
        if {![string is double -strict $value] || $value <= 0} {
            error "block: floorplan $name '$value' is not a positive number"
        }
    }
    if {$utilisation > 1} {
        error "block: utilisation $utilisation is above 1"
    }

    set core_area [expr {$area / $utilisation}]
    set sites [expr {int(ceil(sqrt($core_area) / $site - 1e-9))}]
    set least [expr {int(ceil($widest / $site - 1e-9)) + $beside}]
    set sites [expr {max($sites, $least)}]
    set width [expr {$sites * $site}]
    set rows  [expr {int(ceil($core_area / ($width * $row) - 1e-9))}]
    set height [expr {$rows * $row}]

    set core [list $margin_x $margin_y [expr {$margin_x + $width}] [expr {$margin_y + $height}]]
    set die  [list 0 0 [expr {$width + 2 * $margin_x}] [expr {$height + 2 * $margin_y}]]
    return [dict create die [lmap value $die { format %.2f $value }] \
                        core [lmap value $core { format %.2f $value }] \
                        sites $sites rows $rows]
}

# Settings for ORFS
proc dolay::block::floorplan_mk {plan} {
    join [list \
        "# floorplan.mk: written by make block from the synthesis report" \
        "export DIE_AREA  = [dict get $plan die]" \
        "export CORE_AREA = [dict get $plan core]"] \n
}

# Writes floorplan.mk for the synthesised block and prints the sums
proc dolay::block::plan {report out} {
    variable root
    set synth [synth_area $report]
    set area  [dict get $synth area]
    set widest 0
    set cells [cells]
    dict for {cell count} [dict get $synth boxes] {
        if {$cell ni $cells} {
            error "block: synthesis left $cell without an area, and it is no dolay cell"
        }
        lassign [lef_size [file join $root build lef $cell.lef] $cell] width height
        set area [expr {$area + $count * $width * $height}]
        set widest [expr {max($widest, $width)}]
        puts [format "block: %d x %-10s %8.2f um2" $count $cell [expr {$count * $width * $height}]]
    }
    foreach cell $cells {
        if {![dict exists $synth boxes $cell]} {
            error "block: the synthesised block holds no $cell"
        }
    }
    set plan [floorplan $area $widest]
    puts [format "block: cell area %.2f um2, core %s, %d sites by %d rows" \
              $area [dict get $plan core] [dict get $plan sites] [dict get $plan rows]]
    set handle [open $out w]
    puts $handle [floorplan_mk $plan]
    close $handle
    return $plan
}

#-----------------------------------------------------------------------------
# Wide cells and taps (nm)
#-----------------------------------------------------------------------------

# Rows for the wide cells, spread evenly over the core, each centred in its
# row on a site. rows: {y orient} from the bottom; wides: {name width}.
# Returns {name x y orient} a cell.
proc dolay::block::pattern {wides rows x0 x1 site} {
    set count [llength $wides]
    set total [llength $rows]
    if {$count > $total} {
        error "block: $count wide cells for $total rows"
    }
    set result {}
    set index 0
    foreach wide $wides {
        lassign $wide name width
        set sites [expr {($x1 - $x0) / $site}]
        set free  [expr {$sites - ($width + $site - 1) / $site}]
        if {$free < 0} {
            error "block: $name is wider than the core"
        }
        set row [expr {(($index + 1) * $total) / ($count + 1)}]
        lassign [lindex $rows $row] y orient
        lappend result [list $name [expr {$x0 + ($free / 2) * $site}] $y $orient]
        incr index
    }
    return $result
}

# Taps to add beside the wide cells: against each side where no tap of the
# row lies within reach, if the site there is inside the core and free.
# taps and wides: {x y width}. Returns {x y} a tap, left sides first.
proc dolay::block::side_taps {wides taps x0 x1 tap_width reach} {
    set added {}
    foreach wide $wides {
        lassign $wide left y width
        set right [expr {$left + $width}]
        foreach side {left right} {
            if {$side eq "left"} {
                set spot [expr {$left - $tap_width}]
            } else {
                set spot $right
            }
            if {$spot < $x0 || $spot + $tap_width > $x1} continue

            set taken 0
            foreach other [concat $wides $taps] {
                lassign $other ox oy ow
                if {$oy == $y && $ox < $spot + $tap_width && $ox + $ow > $spot} {
                    set taken 1
                }
            }
            if {$taken} continue

            set near 0
            foreach tap $taps {
                lassign $tap tx ty tw
                if {$ty != $y} continue
                if {$side eq "left" && $tx + $tw <= $left && $left - ($tx + $tw) <= $reach} {
                    set near 1
                }
                if {$side eq "right" && $tx >= $right && $tx - $right <= $reach} {
                    set near 1
                }
            }
            if {!$near} {
                lappend added [list $spot $y]
            }
        }
    }
    return $added
}

#-----------------------------------------------------------------------------
# Utilisation
#-----------------------------------------------------------------------------

# Standard-cell area over core area in percent; fill cells do not count.
# cells: {type area} an instance.
proc dolay::block::utilisation {cells core_area} {
    if {![string is double -strict $core_area] || $core_area <= 0} {
        error "block: core area '$core_area'"
    }
    if {[llength $cells] == 0} {
        error "block: no placed cell"
    }
    set area 0.0
    foreach cell $cells {
        lassign $cell type value
        if {![string is double -strict $value] || $value < 0} {
            error "block: cell area '$value'"
        }
        if {$type ne "CORE_SPACER"} {
            set area [expr {$area + $value}]
        }
    }
    expr {100.0 * $area / $core_area}
}

#-----------------------------------------------------------------------------
# OpenROAD steps
#-----------------------------------------------------------------------------

proc dolay::block::instances {} {
    set cells [cells]
    set result {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in $cells} {
            lappend result $inst
        }
    }
    if {$result eq ""} {
        error "block: the design holds no dolay cell"
    }
    return $result
}

# Do-not-touch marks on every dolay instance
proc dolay::block::touch {on} {
    foreach inst [instances] {
        if {$on} {
            set_dont_touch [$inst getName]
        } else {
            unset_dont_touch [$inst getName]
        }
    }
}

proc dolay::block::dbu {value} {
    expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}
}

# Wide dolay cells placed FIRM before tapcell, in the rows of the pattern
proc dolay::block::place_wide {} {
    variable tapless_max
    set block [ord::get_db_block]
    set wides {}
    foreach inst [instances] {
        set width [[$inst getMaster] getWidth]
        if {$width > [dbu $tapless_max]} {
            lappend wides [list [$inst getName] $width]
        }
    }
    set wides [lsort -index 0 $wides]
    set rows [lsort -index 0 -integer [lmap row [$block getRows] {
        list [[$row getBBox] yMin] [$row getOrient]
    }]]
    set core [$block getCoreArea]
    set site [[[lindex [$block getRows] 0] getSite] getWidth]
    foreach placed [pattern $wides $rows [$core xMin] [$core xMax] $site] {
        lassign $placed name x y orient
        set inst [$block findInst $name]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        puts [format "block: %s %s placed FIRM at %.3f %.3f %s" \
                  [[$inst getMaster] getName] $name [expr {$x / 1000.0}] [expr {$y / 1000.0}] $orient]
    }
    return [llength $wides]
}

# A tap against each side of a wide cell where the platform left none
proc dolay::block::add_taps {tap_master} {
    variable tapless_max
    variable tap_reach
    set block  [ord::get_db_block]
    set master [[ord::get_db] findMaster $tap_master]
    if {$master eq "NULL" || $master eq ""} {
        error "block: no tap master $tap_master"
    }
    set wides {}
    set taps {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        set item [list [$box xMin] [$box yMin] [expr {[$box xMax] - [$box xMin]}]]
        if {[$inst getMaster] eq $master} {
            lappend taps $item
        } elseif {[$inst getPlacementStatus] eq "FIRM"
                  && [lindex $item 2] > [dbu $tapless_max]} {
            lappend wides $item
        }
    }
    set core [$block getCoreArea]
    set orients {}
    foreach row [$block getRows] {
        dict set orients [[$row getBBox] yMin] [$row getOrient]
    }
    set count 0
    foreach spot [side_taps $wides $taps [$core xMin] [$core xMax] [$master getWidth] \
                      [dbu $tap_reach]] {
        lassign $spot x y
        set inst [odb::dbInst_create $block $master dolay_tap_$count]
        $inst setOrient [dict get $orients $y]
        $inst setLocation $x $y
        $inst setPlacementStatus LOCKED
        puts [format "block: tap added at %.3f %.3f" [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
        incr count
    }
    return $count
}

#-----------------------------------------------------------------------------
# Pin access against the bench
#-----------------------------------------------------------------------------

# On-grid access points of every dolay pin in the block, in cell coordinates,
# against the pins bench for the same master and orientation. Returns
# {cell orient pin block bench} a pin; fails on any pin that differs.
proc dolay::block::compare_access {bench_file block_file} {
    variable root
    if {[info commands ::dolay::pins::read_report] eq ""} {
        source [file join $root tcl pins.tcl]
    }
    set bench [dolay::pins::read_report $bench_file]
    set block [dolay::pins::read_report $block_file]
    set rows {}
    set differ {}
    foreach key [lsort [dict keys [dict get $block pins]]] {
        lassign $key cell orient pin
        set here [dolay::pins::hits $block $cell $orient $pin]
        if {![dict exists $bench pins $key]} {
            error "access: the pins bench has no $pin of $cell $orient"
        }
        set there [dolay::pins::hits $bench $cell $orient $pin]
        lappend rows [list $cell $orient $pin [llength $here] [llength $there]]
        if {$here ne $there} {
            lappend differ "$cell $orient $pin"
        }
    }
    if {[llength $differ]} {
        error "access: on-grid points differ from the pins bench at [join $differ {, }]"
    }
    return $rows
}

#-----------------------------------------------------------------------------
# Reports of make block
#-----------------------------------------------------------------------------

# Violations left by detailed route and its iteration count, from its log
proc dolay::block::route_summary {log} {
    set text [read_text $log "detailed route log"]
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "block: $log shows no finished detailed route"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $text]
    if {[llength $counts] == 0} {
        error "block: $log gives no violation count"
    }
    set iterations [regexp -all -line {^\[INFO DRT-0195\] Start } $text]
    format "detailed route: %d violations after %d iterations" [lindex $counts end] $iterations
}

# Table of the block's on-grid access points against the pins bench
proc dolay::block::access_table {bench_file block_file} {
    set rows [compare_access $bench_file $block_file]
    set lines [list [format "%-10s %-6s %-6s %6s %6s" cell orient pin block bench]]
    foreach row $rows {
        lappend lines [format "%-10s %-6s %-6s %6d %6d" {*}$row]
    }
    lappend lines "access: every dolay pin of the block equals the pins bench"
    join $lines \n
}
