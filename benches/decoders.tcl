#-----------------------------------------------------------------------------
# decoders.tcl: hold decoder thresholds against the node's reader
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl models.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/decoders.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    if {![dict exists $dolay::sweep::decoders $cell]} {
        error "decoders: $cell has no completion decoders to judge"
    }
    set folder  [dolay::sweep::folder [file join $root build decoders] $cell]
    set netlist [file join $folder $cell.spice]
    set handle  [open $netlist w]
    puts -nonewline $handle [dolay::models::netlist [file join $root cells $cell.cdl]]
    close $handle

    set verdicts {}
    dict for {corner setting} $dolay::sweep::corners {
        set header [dolay::sweep::header_file $folder $corner]

        set levels [list nom [dict get $setting vdd] near $dolay::sweep::near]
        set deck   [dolay::sweep::decoder_deck "$cell decoder thresholds at $corner" \
                        $header $netlist $cell $levels]
        set output [dolay::sweep::run $deck $folder]
        set table  [dolay::sweep::decoder_read $output $cell $levels]
        lappend verdicts {*}[dolay::sweep::decoder_verdicts $corner $table]
    }
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts [join $verdicts \n]
exit [expr {[llength [lsearch -all $verdicts FAIL*]] > 0}]
