#-----------------------------------------------------------------------------
# steps.tcl: Tcl steps of make block
#-----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl block.tcl]

set usage "usage: tclsh block/steps.tcl plan SYNTH_REPORT FLOORPLAN_MK | route LOG | access BENCH BLOCK"
set status [catch {
    switch -- [lindex $argv 0] {
        plan    { dolay::block::plan {*}[lrange $argv 1 end] }
        route   { puts [dolay::block::route_summary {*}[lrange $argv 1 end]] }
        access  { puts [dolay::block::access_table {*}[lrange $argv 1 end]] }
        default { error $usage }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
