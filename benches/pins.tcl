#-----------------------------------------------------------------------------
# pins.tcl: OpenROAD pin access of every drawn cell
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl pins.tcl]
source [file join $root tcl access.tcl]

#-----------------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------------

proc run_folder {root} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        file mkdir $::env(SIGNOFF_DIR)
        return $::env(SIGNOFF_DIR)
    }
    set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
    set folder [file join $root build pins $stamp-[pid]]
    if {[file exists $folder]} {
        error "pins: run folder $folder exists already"
    }
    file mkdir $folder
    return $folder
}

proc platform {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "pins: FLOW_HOME is not set"
    }
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    foreach name {lef/sky130_fd_sc_hd.tlef make_tracks.tcl fastroute.tcl config.mk} {
        if {![file readable [file join $platform $name]]} {
            error "pins: the sky130hd platform has no $name under $platform"
        }
    }
    return $platform
}

# A drawn cell is one with a recipe, and each must have a committed LEF.
proc drawn_cells {root} {
    set cells [lsort [lmap recipe [glob -nocomplain -directory [file join $root cells] *.tcl] {
        file rootname [file tail $recipe]
    }]]
    if {$cells eq ""} {
        error "pins: no drawn cell under [file join $root cells]"
    }
    foreach cell $cells {
        if {![file readable [file join $root lef $cell.lef]]} {
            error "pins: drawn cell $cell has no LEF lef/$cell.lef"
        }
    }
    return $cells
}

# ORFS exports the routing layers from config.mk before it sources
# fastroute.tcl, so the bench reads the same defaults.
proc routing_layers {platform} {
    set handle [open [file join $platform config.mk]]
    set text [read $handle]
    close $handle
    foreach name {MIN_ROUTING_LAYER MIN_CLK_ROUTING_LAYER MAX_ROUTING_LAYER} {
        if {![regexp -line "^export\\s+$name\\s*\\??=\\s*(\\S+)\\s*$" $text -> layer]} {
            error "pins: [file join $platform config.mk] sets no $name"
        }
        set ::env($name) $layer
    }
}

#-----------------------------------------------------------------------------
# Block
#-----------------------------------------------------------------------------

# One instance of each cell in an N row at y 0 and one in an FS row above it,
# two sites apart.
proc place_cells {cells} {
    set db    [ord::get_db]
    set chip  [odb::dbChip_create $db [$db getTech]]
    set block [odb::dbBlock_create $chip pins]

    set masters {}
    foreach cell $cells {
        set master [$db findMaster $cell]
        if {$master eq "NULL" || $master eq ""} {
            error "pins: LEF of $cell defines no macro $cell"
        }
        lappend masters $master
    }
    set site   [[lindex $masters 0] getSite]
    set pitch  [$site getWidth]
    set height [$site getHeight]

    set x [expr {2 * $pitch}]
    set positions {}
    foreach master $masters {
        lappend positions $x
        set x [expr {$x + [$master getWidth] + 2 * $pitch}]
    }
    set sites [expr {$x / $pitch}]
    $block setDieArea [odb::new_Rect 0 0 $x [expr {2 * $height}]]
    odb::dbRow_create $block row_n  $site 0 0       R0 HORIZONTAL $sites $pitch
    odb::dbRow_create $block row_fs $site 0 $height MX HORIZONTAL $sites $pitch

    foreach master $masters x $positions {
        foreach {orient y suffix} [list R0 0 n MX $height fs] {
            set inst [odb::dbInst_create $block $master [$master getName]_$suffix]
            $inst setOrient $orient
            $inst setLocation $x $y
            $inst setPlacementStatus PLACED
            foreach iterm [$inst getITerms] {
                if {[[$iterm getMTerm] getSigType] ne "SIGNAL"} continue
                $iterm connect [odb::dbNet_create $block [$iterm getName]]
            }
        }
    }
    return $block
}

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

proc main {root} {
    set platform [platform]
    set cells    [drawn_cells $root]
    set folder   [run_folder $root]
    set_thread_count 1

    set log [file join $folder openroad.log]
    utl::redirectFileBegin $log
    set status [catch {
        read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
        foreach lef [lsort [glob -directory [file join $root lef] *.lef]] {
            read_lef $lef
        }
        set block [place_cells $cells]
        source [file join $platform make_tracks.tcl]
        routing_layers $platform
        source [file join $platform fastroute.tcl]
        if {[catch {pin_access}]} {
            error "pins: pin_access failed"
        }
        set insts [$block getInsts]
        dolay::access::write_report [file join $folder access.txt] $block $insts \
            [dolay::access::read_points $block $insts]
    } message]
    utl::redirectFileEnd

    # OpenROAD's own messages went to the log, so its errors are repeated
    if {$status} {
        set handle [open $log]
        set errors [regexp -all -inline -line {^\[ERROR .*$} [read $handle]]
        close $handle
        return -code error [join [list $message {*}$errors] \n]
    }

    dolay::pins::finish [file join $folder access.txt]
}

if {[catch {main $root} message]} {
    puts stderr $message
    exit 1
}
exit 0
