#-----------------------------------------------------------------------------
# sweep.tcl: delay, VSDR, idle power and energy of every code
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl sweep.tcl]

set arguments [dolay::sweep::bench_arguments $argv]
if {$arguments eq ""} {
    puts stderr "usage: tclsh benches/sweep.tcl CELL ?-codes {CODE ...}?"
    exit 2
}
lassign $arguments cell codes

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    set run [dolay::sweep::bench_setup sweep]
    dict with run {}
    set near [dolay::sweep::setting sweep SIGNOFF_VNEAR]
    if {![string is double -strict $near] || $near <= 0 || $near >= $vdd} {
        error "sweep: SIGNOFF_VNEAR '$near' is not a supply below $vdd V"
    }
    set codes [dolay::sweep::bench_codes sweep $cell $netlist \
                   [file join $root signoff dolay.toml] $codes]

    set rows [dolay::sweep::measure $cell $corner $header $netlist $codes \
                  [list nom $vdd near $near] $folder]
    set csv [dolay::sweep::csv_write [file join $folder $corner.csv] $rows]
    set rows [dolay::sweep::csv_read $csv]
    set figures [dolay::sweep::sweep_figures $rows \
                     [dolay::sweep::bits [dolay::sweep::ports $netlist $cell]]]
    set parts [list "" [dolay::sweep::sweep_format $rows] ""]
    if {[dict exists $figures vsdr]} {
        lappend parts [dolay::sweep::vsdr_format $figures] ""
    }
    join [list {*}$parts [dolay::sweep::sweep_lines $figures]] \n
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts $message
