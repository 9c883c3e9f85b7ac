#-----------------------------------------------------------------------------
# settle.tcl: next-edge delay shortfall of a delay cell
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl sweep.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/settle.tcl CELL ?-codes {CODE ...}?"
    exit 2
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "settle: $name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

#-----------------------------------------------------------------------------
# Arguments
#-----------------------------------------------------------------------------

if {[llength $argv] ni {1 3}} {
    usage
}
set cell  [lindex $argv 0]
set codes ""
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-codes"} {
        usage
    }
    set codes [lindex $argv 2]
    if {[catch {llength $codes}]} {
        usage
    }
}

#-----------------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------------

set status [catch {
    set header  [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder  [setting SIGNOFF_DIR]
    set vdd     [setting SIGNOFF_VDD]
    set corner  [setting SIGNOFF_CORNER]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "settle: $file not found"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "settle: SIGNOFF_VDD '$vdd' is not a supply"
    }

    set bits  [dolay::sweep::bits [dolay::sweep::ports $netlist $cell]]
    set legal [dolay::sweep::legal \
                   [dolay::sweep::legal_expression [file join $root signoff dolay.toml] $cell] $bits]
    if {$codes eq ""} {
        set codes $legal
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code ni $legal} {
            error "settle: code $code is not a legal code of $cell"
        }
    }

    set deck [dolay::sweep::deck "$cell settle testbench at $corner" $header $netlist \
                  $cell $vdd $codes [dolay::sweep::edges $vdd] \
                  [dolay::sweep::settle_body $vdd]]
    file mkdir $folder
    set output [dolay::sweep::run $deck $folder {^settle code \d+ start$}]
    dolay::sweep::settle_report $output $codes
} message]

if {$status} {
    puts stderr $message
    exit 1
}
puts $message
