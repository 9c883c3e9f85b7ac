#-----------------------------------------------------------------------------
# settle.tcl: next-edge delay shortfall of a delay cell
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl sweep.tcl]

set arguments [dolay::sweep::bench_arguments $argv]
if {$arguments eq ""} {
    puts stderr "usage: tclsh benches/settle.tcl CELL ?-codes {CODE ...}?"
    exit 2
}
lassign $arguments cell codes

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    set run [dolay::sweep::bench_setup settle]
    dict with run {}
    set codes [dolay::sweep::bench_codes settle $cell $netlist \
                   [file join $root signoff dolay.toml] $codes]

    set deck [dolay::sweep::deck "$cell settle testbench at $corner" $header $netlist \
                  $cell $vdd $codes [dolay::sweep::edges $vdd] \
                  [dolay::sweep::settle_body $vdd]]
    set output [dolay::sweep::run $deck $folder {^settle code \d+ start$}]
    dolay::sweep::settle_report $output $codes
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts $message
