#-----------------------------------------------------------------------------
# schematic.tcl: delay against code of a cell schematic
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl models.tcl]

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/schematic.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    set cdl     [file join $root cells $cell.cdl]
    set text    [dolay::models::netlist $cdl]
    set folder  [dolay::sweep::folder [file join $root build schematic] $cell]
    set netlist [file join $folder $cell.spice]
    write $netlist $text

    set bits  [dolay::sweep::bits [dolay::sweep::ports $netlist $cell]]
    set codes [dolay::sweep::legal \
                   [dolay::sweep::legal_expression [file join $root signoff dolay.toml] $cell] \
                   $bits]

    # One ngspice run per corner
    set figures [dict create]
    dict for {corner setting} $dolay::sweep::corners {
        set vdd    [dict get $setting vdd]
        set temp   [dict get $setting temp]
        set header [dolay::sweep::header_file $folder $corner]
        set deck [dolay::sweep::deck "$cell schematic delay at $corner" $header $netlist \
                      $cell $vdd $codes [dolay::sweep::edges $vdd] \
                      [dolay::sweep::delay_body $vdd]]
        set output [dolay::sweep::run $deck $folder {^delay code \d+ start$}]
        set table  [dolay::sweep::delay_read $output $codes]
        dict set figures $corner [dolay::sweep::delay_figures $table $bits]

        puts "corner $corner, $vdd V, $temp C\n"
        puts [dolay::sweep::delay_format $table]\n
        puts [dolay::sweep::figure_lines $corner [dict get $figures $corner]]\n
        flush stdout
    }

    set verdicts [dolay::sweep::verdicts $figures]
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts [join $verdicts \n]
exit [expr {[llength [lsearch -all $verdicts FAIL*]] > 0}]
