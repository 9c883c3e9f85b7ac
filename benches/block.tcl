#-----------------------------------------------------------------------------
# block.tcl: utilisation of the routed pipeline block
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl block.tcl]

proc final_odb {root} {
    if {[info exists ::env(BLOCK_ODB)] && $::env(BLOCK_ODB) ne ""} {
        return $::env(BLOCK_ODB)
    }
    file join $root build block results sky130hd pipeline base 6_final.odb
}

proc main {root} {
    set odb [final_odb $root]
    if {![file readable $odb]} {
        error "block: no routed database $odb"
    }
    if {[catch {read_db $odb} message]} {
        error "block: cannot read $odb: $message"
    }
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} {
        error "block: $odb holds no block"
    }
    set core [$block getCoreArea]
    set scale [expr {double([$block getDbUnitsPerMicron])}]
    set core_area [expr {([$core dx] / $scale) * ([$core dy] / $scale)}]
    set cells [lmap inst [$block getInsts] {
        set master [$inst getMaster]
        list [$master getType] [expr {([$master getWidth] / $scale) * ([$master getHeight] / $scale)}]
    }]
    set value [dolay::block::utilisation $cells $core_area]
    puts [format "utilisation_pct = %.2f" $value]
}

if {[catch {main $root} message]} {
    puts stderr $message
    exit 1
}
exit 0
