#-----------------------------------------------------------------------------
# delay.test: dlcs1_1 schematic delay against the code
#-----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build tests delay]
file mkdir $out

package require tcltest
namespace import ::tcltest::*
namespace eval dolay {}
source [file join $root tcl sweep.tcl]
source [file join $root tcl models.tcl]

set codes {0 1 2 3 4 7 8}

# Mean of rise and fall delay for each code, in ns.
proc delays {} {
    global out root codes
    set netlist [file join $out dlcs1_1.spice]
    set handle [open $netlist w]
    puts -nonewline $handle [dolay::models::netlist [file join $root cells dlcs1_1.cdl]]
    close $handle
    set header [file join $out header.spice]
    set handle [open $header w]
    puts -nonewline $handle [dolay::sweep::header tt 25]
    close $handle

    set body {
  tran 0.1n 40n
  meas tran rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
  meas tran fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
  echo "code $code rise $&rise fall $&fall"
}
    set deck [dolay::sweep::deck "dlcs1_1 delay against code" $header $netlist dlcs1_1 \
                  1.8 $codes {{"" "pulse(0 1.8 1n 50p 50p 20n 40n)"}} $body]
    set output [dolay::sweep::run $deck $out]

    set result {}
    foreach {line code rise fall} [regexp -all -inline -line \
            {^code (\d+) rise (\S+) fall (\S+)$} $output] {
        dict set result $code [expr {($rise + $fall) / 2 * 1e9}]
    }
    if {[lsort -integer [dict keys $result]] ne $codes} {
        error "delay run gave codes [dict keys $result], expected $codes"
    }
    return $result
}

set delay [delays]

test delay-order-1 {single-bit steps ordered S3 > S2 > S1 > S0 > 0} -body {
    set steps [lmap code {8 4 2 1} {expr {[dict get $delay $code] - [dict get $delay 0]}}]
    list [expr {[lindex $steps 0] > [lindex $steps 1]}] \
         [expr {[lindex $steps 1] > [lindex $steps 2]}] \
         [expr {[lindex $steps 2] > [lindex $steps 3]}] \
         [expr {[lindex $steps 3] > 0}]
} -result {1 1 1 1}

test delay-mono-1 {code 4 is slower than code 3} -body {
    expr {[dict get $delay 4] > [dict get $delay 3]}
} -result 1

test delay-mono-2 {code 8 is slower than code 7} -body {
    expr {[dict get $delay 8] > [dict get $delay 7]}
} -result 1

cleanupTests
