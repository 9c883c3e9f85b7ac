#-----------------------------------------------------------------------------
# access.tcl: access points of the dolay pins in the routed block
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl block.tcl]
source [file join $root tcl access.tcl]

proc main {root odb out} {
    if {![file readable $odb]} {
        error "access: no routed database $odb"
    }
    if {[catch {read_db $odb} message]} {
        error "access: cannot read $odb: $message"
    }
    set block [ord::get_db_block]
    if {[llength [$block getAccessPoints]] == 0} {
        error "access: $odb holds no access points from detailed route"
    }

    # one instance for each access class of a master and orientation
    set groups {}
    foreach inst [dolay::block::instances] {
        dict lappend groups [list [[$inst getMaster] getName] [$inst getOrient]] $inst
    }
    set chosen {}
    dict for {key insts} $groups {
        set seen {}
        foreach inst $insts {
            set index [$inst getPinAccessIdx]
            if {$index < 0} {
                error "access: [$inst getName] has no access class"
            }
            if {$index ni $seen} {
                lappend seen $index
                dict lappend chosen $key $inst
            }
        }
    }
    set points [dolay::access::read_points $block [concat {*}[dict values $chosen]]]

    # instances of one master and orientation must agree
    set first {}
    dict for {key insts} $chosen {
        set reference [dict get $points [lindex $insts 0]]
        foreach inst [lrange $insts 1 end] {
            if {[dict get $points $inst] ne $reference} {
                error "access: [$inst getName] and [[lindex $insts 0] getName]\
                       differ in their access points"
            }
        }
        lappend first [lindex $insts 0]
    }
    dolay::access::write_report $out $block $first $points
}

# OpenROAD takes no script arguments, so the paths come from the environment
foreach name {BLOCK_ODB BLOCK_ACCESS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "access: $name is not set"
        exit 1
    }
}
if {[catch {main $root $::env(BLOCK_ODB) $::env(BLOCK_ACCESS)} message]} {
    puts stderr $message
    exit 1
}
exit 0
