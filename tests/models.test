#-----------------------------------------------------------------------------
# models.test: cell device sizes at the tt and ss corners
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
namespace eval dolay {}
source [file join $root tcl models.tcl]

# Start the probe runs now so that they overlap the cell checks, because each
# ngspice run spends about 10 s reading the model library.
foreach corner {tt ss} {
    set status [catch {dolay::models::start {{pfet_01v8_hvt 0.42 0.60}} $corner} value]
    set probes($corner) [list $status $value]
}

proc probe {corner} {
    lassign $::probes($corner) status value
    if {$status} {
        error $value
    }
    dolay::models::finish $value
}

#-----------------------------------------------------------------------------
# CDL sizes
#-----------------------------------------------------------------------------

test models-sizes-1 {both sizes of a two-device CDL, pfet written first} -body {
    dolay::models::sizes [file join $cases two_sizes.cdl]
} -result {{nfet_01v8 0.42 0.15} {pfet_01v8_hvt 0.45 0.6}}

test models-sizes-2 {both sizes of a two-device CDL, nfet written first} -body {
    dolay::models::sizes [file join $cases two_sizes_swapped.cdl]
} -result {{nfet_01v8 0.42 0.15} {pfet_01v8_hvt 0.45 0.6}}

test models-sizes-3 {width that is not a number} -body {
    dolay::models::sizes [file join $cases garbled_size.cdl]
} -returnCodes error -match glob -result {*garbled_size.cdl line 6: device MN1 has w 'abc'*}

test models-sizes-4 {missing CDL file} -body {
    dolay::models::sizes [file join $cases absent.cdl]
} -returnCodes error -match glob -result {*absent.cdl not found}

test models-sizes-5 {CDL without devices} -body {
    dolay::models::sizes [file join $cases no_devices.cdl]
} -returnCodes error -match glob -result {*no_devices.cdl holds no MOS devices}

test models-netlist-1 {CDL devices become kit subcircuit calls} -body {
    dolay::models::netlist [file join $cases two_sizes.cdl]
} -result {.SUBCKT two_sizes A VGND VNB VPB VPWR X
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.45 l=0.60
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
.ENDS two_sizes
}

test models-netlist-2 {device line without a model} -body {
    dolay::models::netlist [file join $cases no_model.cdl]
} -returnCodes error -match glob -result {*no_model.cdl line 5: device MN1 has no model}

test models-netlist-3 {missing CDL file} -body {
    dolay::models::netlist [file join $cases absent.cdl]
} -returnCodes error -match glob -result {*absent.cdl not found}

#-----------------------------------------------------------------------------
# Run set-up
#-----------------------------------------------------------------------------

test models-op-1 {unknown corner} -body {
    dolay::models::op pfet_01v8_hvt 0.45 0.60 xx
} -returnCodes error -result {dolay: unknown corner 'xx' (known: tt ss)}

test models-op-2 {ngspice missing from PATH} -setup {
    set path $::env(PATH)
    set ::env(PATH) ""
} -body {
    dolay::models::op pfet_01v8_hvt 0.45 0.60 tt
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result {dolay: ngspice not found*}

test models-op-3 {model library missing} -setup {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) nokit
} -body {
    dolay::models::op pfet_01v8_hvt 0.45 0.60 tt
} -cleanup {
    if {$kit eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $kit }
} -returnCodes error -match glob -result {*nokit/sky130A/*sky130.lib.spice not found}

#-----------------------------------------------------------------------------
# Cell schematics
#-----------------------------------------------------------------------------

# Every schematic, drawn or not, because a size is fixed before its layout
set cells {}
foreach cdl [lsort [glob -nocomplain -directory [file join $root cells] *.cdl]] {
    lappend cells [file rootname [file tail $cdl]] $cdl
}

test models-cell-0 {the cells hold at least one CDL netlist} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach {cell cdl} $cells {
    test models-cell-$cell "every device size of $cell runs at tt and ss" -body {
        join [dolay::models::check [dolay::models::sizes $cdl] {tt ss}] \n
    } -result {}
}

#-----------------------------------------------------------------------------
# Bad size probe
#-----------------------------------------------------------------------------

test models-probe-1 {pfet_01v8_hvt W 0.42 L 0.60 stops ngspice at ss} -body {
    probe ss
} -returnCodes error -match regexp \
  -result {^dolay: pfet_01v8_hvt W 0.42 L 0.60 at ss: Fatal: Pclm = \S+ is not positive}

test models-probe-2 {pfet_01v8_hvt W 0.42 L 0.60 runs at tt} -body {
    probe tt
} -result {}

cleanupTests
