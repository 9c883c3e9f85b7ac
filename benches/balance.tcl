#-----------------------------------------------------------------------------
# balance.tcl: rise, fall and VSDR balance of a schematic
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl models.tcl]

set arguments [dolay::sweep::bench_arguments $argv]
if {$arguments eq ""} {
    puts stderr "usage: tclsh benches/balance.tcl CELL ?-codes {CODE ...}?"
    exit 2
}
lassign $arguments cell codes

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    set folder  [dolay::sweep::folder [file join $root build balance] $cell]
    set netlist [file join $folder $cell.spice]
    set handle  [open $netlist w]
    puts -nonewline $handle [dolay::models::netlist [file join $root cells $cell.cdl]]
    close $handle
    set codes [dolay::sweep::bench_codes balance $cell $netlist \
                   [file join $root signoff dolay.toml] $codes]

    # Each corner at its own supply and at vnear, in one ngspice run
    set verdicts {}
    dict for {corner setting} $dolay::sweep::corners {
        set header [dolay::sweep::header_file $folder $corner]

        set levels [list nom [dict get $setting vdd] near $dolay::sweep::near]
        set rows   [dolay::sweep::measure $cell $corner $header $netlist $codes $levels $folder]
        dolay::sweep::csv_write [file join $folder $corner.csv] $rows
        set table  [dolay::sweep::balance_table $rows]

        puts "\ncorner $corner, [dict get $setting vdd] V and $dolay::sweep::near V,\
              [dict get $setting temp] C\n"
        puts [dolay::sweep::balance_format $table]\n
        flush stdout
        lappend verdicts {*}[dolay::sweep::balance_verdicts $corner $table]
    }
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts [join $verdicts \n]
exit [expr {[llength [lsearch -all $verdicts FAIL*]] > 0}]
