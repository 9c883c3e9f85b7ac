#-----------------------------------------------------------------------------
# schematic.test: delay figures and the schematic bench
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests schematic-[pid]]
file delete -force $scratch
file mkdir $scratch
namespace eval dolay {}
source [file join $root tcl models.tcl]

set bits {S0 S1 S2 S3}
set all  {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}

proc canned {name} {
    global cases
    dolay::sweep::contents [file join $cases $name] "test case"
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc table {name {codes {0 1 2 4 8}}} {
    dolay::sweep::delay_read [canned $name] $codes
}

proc figures {name {codes {0 1 2 4 8}}} {
    dolay::sweep::delay_figures [table $name $codes] $::bits
}

proc pick {name keys} {
    set figures [figures $name]
    lmap key $keys {
        set value [dict get $figures $key]
        if {![string is integer -strict $value] && [string is double -strict $value]} {
            set value [format %.4f $value]
        }
        set value
    }
}

# exec adds its own line when a program exits non-zero
proc exited {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

# Run a body with environment entries replaced, unset where the value is "".
# Only the named entries are restored, because unsetting the whole env array
# cuts it off from the environment of child processes.
proc with_env {settings body} {
    global env
    set saved {}
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            lappend saved $name [list $env($name)]
        } else {
            lappend saved $name {}
        }
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    try {
        uplevel 1 $body
    } finally {
        foreach {name value} $saved {
            if {$value eq ""} {
                unset -nocomplain env($name)
            } else {
                set env($name) [lindex $value 0]
            }
        }
    }
}

# A folder holding an ngspice that prints the given text
proc stub {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set output [file join $folder output.txt]
    write $output $text
    set program [file join $folder ngspice]
    write $program "#!/bin/sh\n/bin/cat '$output'\n"
    file attributes $program -permissions 0755
    return $folder
}

# The bench in a tclsh of its own, from the project root
proc bench {path args} {
    global root
    with_env [list PATH $path] {
        set here [pwd]
        cd $root
        set status [catch {exec [info nameofexecutable] benches/schematic.tcl {*}$args 2>@1} output]
        cd $here
    }
    list $status [exited $output]
}

proc stubbed {name text args} {
    bench [stub $name $text]:$::env(PATH) {*}$args
}

proc verdicts {output} {
    lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL) }
}

#-----------------------------------------------------------------------------
# Reader
#-----------------------------------------------------------------------------

test schematic-read-1 {a full run gives rise and fall of every code} -body {
    set table [table schematic_good.txt $all]
    list [dict size $table] [dict get $table 0] [dict get $table 14]
} -result {15 {rise 0.891468 fall 0.884069} {rise 5.11914 fall 5.08907}}

test schematic-read-2 {a line cut short fails} -body {
    table schematic_garbled.txt $all
} -returnCodes error -result {dolay: cannot parse delay line 'delay code 3 rise 1.11419 fall'}

test schematic-read-3 {an edge that never arrives fails, naming the code} -body {
    table schematic_missing_edge.txt $all
} -returnCodes error -result {dolay: code 14: the fall of X did not arrive within 2560 ns}

test schematic-read-4 {a code missing from the run fails} -body {
    table schematic_missing_code.txt $all
} -returnCodes error -result {dolay: the run gives no delays for code 9}

test schematic-read-5 {a code given twice fails} -body {
    table schematic_twice.txt $all
} -returnCodes error -result {dolay: the run gives code 4 twice}

test schematic-read-6 {a code that was not asked for fails} -body {
    table schematic_least_first.txt {0 1 2 4}
} -returnCodes error -result {dolay: the run gives code 8, which was not asked for}

test schematic-read-7 {a delay that is not positive fails} -body {
    dolay::sweep::delay_read [string map {"rise 1.4 fall 1.4" "rise 1.4 fall -0.2"} \
        [canned schematic_least_first.txt]] {0 1 2 4 8}
} -returnCodes error -result {dolay: code 4 has a fall delay of -0.2 ns}

test schematic-read-8 {a run without delays fails} -body {
    dolay::sweep::delay_read "Circuit: empty\n" {0}
} -returnCodes error -result {dolay: the run gives no delays for code 0}

#-----------------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------------

test schematic-least-1 {least at code 0 and greatest at code 8} -body {
    pick schematic_least_first.txt {tpd_min_ns tpd_min_code tpd_max_ns tpd_max_code range_ratio}
} -result {0.9900 0 1.8000 8 1.8182}

test schematic-least-2 {least at code 1 and greatest at code 4} -body {
    pick schematic_least_later.txt {tpd_min_ns tpd_min_code tpd_max_ns tpd_max_code range_ratio}
} -result {0.9500 1 1.9000 4 2.0000}

test schematic-rf-1 {rise slower than fall and fall slower than rise give one mismatch} -body {
    list [pick schematic_least_first.txt rf_code0_pct] [pick schematic_least_later.txt rf_code0_pct]
} -result {2.0202 2.0202}

test schematic-order-1 {single bits in order and no falling step} -body {
    pick schematic_least_first.txt {weight_order nonmono_steps falling_steps}
} -result {1 0 {}}

test schematic-order-2 {code 4 above 8 and code 0 above 1 break the order} -body {
    pick schematic_least_later.txt {weight_order nonmono_steps falling_steps}
} -result {0 2 {0-1 4-8}}

test schematic-order-3 {code 2 equal to code 1 breaks the order} -body {
    set text [string map {"code 2 rise 1.2 fall 1.2" "code 2 rise 1.1 fall 1.1"} \
        [canned schematic_least_first.txt]]
    dict get [dolay::sweep::delay_figures [dolay::sweep::delay_read $text {0 1 2 4 8}] $bits] \
        weight_order
} -result 0

test schematic-order-4 {the first schematic run: code 2 faster than code 1} -body {
    set figures [figures schematic_good.txt $all]
    list [dict get $figures weight_order] [dict get $figures falling_steps]
} -result {0 {1-2 3-4 5-6 7-8 11-12}}

test schematic-order-5 {a run without a single-bit code has no order} -body {
    dolay::sweep::delay_figures [table schematic_least_first.txt] {S0 S1 S2 S3 S4}
} -returnCodes error -result {dolay: code 16 was not run, so the single-bit order is unknown}

test schematic-figures-1 {figure lines of one corner} -body {
    dolay::sweep::figure_lines ss [figures schematic_least_later.txt]
} -result {ss.tpd_min_ns = 0.9500
ss.tpd_min_code = 1
ss.tpd_max_ns = 1.9000
ss.tpd_max_code = 4
ss.range_ratio = 2.0000
ss.rf_code0_pct = 2.020
ss.weight_order = 0
ss.nonmono_steps = 2
ss.falling_steps = 0-1 4-8}

test schematic-figures-2 {no falling step prints none} -body {
    lindex [split [dolay::sweep::figure_lines tt [figures schematic_least_first.txt]] \n] end
} -result {tt.falling_steps = none}

test schematic-format-1 {table of a run} -body {
    dolay::sweep::delay_format [table schematic_least_later.txt]
} -result {code       rise      fall      mean       rf
             ns        ns        ns        %
0        0.9800    1.0000    0.9900     2.02
1        0.9500    0.9500    0.9500     0.00
2        1.2000    1.2000    1.2000     0.00
4        1.9000    1.9000    1.9000     0.00
8        1.8000    1.8000    1.8000     0.00}

#-----------------------------------------------------------------------------
# Targets
#-----------------------------------------------------------------------------

test schematic-target-1 {every figure just inside its limit passes} -body {
    dolay::sweep::verdicts [dict create \
        tt [figures schematic_inside_tt.txt] ss [figures schematic_inside_ss.txt]]
} -result {{PASS fast tt: tpd_min_ns = 0.9999, at most 1.0} {PASS slow tt: tpd_max_ns = 4.0001, at least 4.0} {PASS range tt: range_ratio = 4.0005, at least 4.0} {PASS range ss: range_ratio = 4.0001, at least 4.0} {PASS rf tt: rf_code0_pct = 1.4801, at most 1.5} {PASS rf ss: rf_code0_pct = 1.4800, at most 1.5}}

test schematic-target-2 {every figure just past its limit fails} -body {
    dolay::sweep::verdicts [dict create \
        tt [figures schematic_past_tt.txt] ss [figures schematic_past_ss.txt]]
} -result {{FAIL fast tt: tpd_min_ns = 1.0001, at most 1.0} {FAIL slow tt: tpd_max_ns = 3.9999, at least 4.0} {FAIL range tt: range_ratio = 3.9995, at least 4.0} {FAIL range ss: range_ratio = 3.9999, at least 4.0} {FAIL rf tt: rf_code0_pct = 1.5198, at most 1.5} {FAIL rf ss: rf_code0_pct = 1.5200, at most 1.5}}

test schematic-target-3 {each limit is judged on its own figure} -body {
    set inside [figures schematic_inside_tt.txt]
    set past   [figures schematic_past_tt.txt]
    set result {}
    foreach figure {tpd_min_ns tpd_max_ns range_ratio rf_code0_pct} {
        set tt [dict replace $inside $figure [dict get $past $figure]]
        set lines [dolay::sweep::verdicts [dict create tt $tt ss [figures schematic_inside_ss.txt]]]
        lappend result [lmap line [lsearch -all -inline $lines FAIL*] {lrange $line 1 2}]
    }
    return $result
} -result {{{fast tt:}} {{slow tt:}} {{range tt:}} {{rf tt:}}}

test schematic-target-4 {a corner that was not run fails its targets} -body {
    lsearch -all -inline [dolay::sweep::verdicts [dict create tt [figures schematic_inside_tt.txt]]] FAIL*
} -result {{FAIL range ss: range_ratio was not measured} {FAIL rf ss: rf_code0_pct was not measured}}

#-----------------------------------------------------------------------------
# Library configuration
#-----------------------------------------------------------------------------

test schematic-legal-1 {the legal expression of dldc4_1} -body {
    dolay::sweep::legal_expression [file join $root signoff dolay.toml] dldc4_1
} -result {!(S3 & S2 & S1 & S0)}

test schematic-legal-2 {a cell missing from the configuration fails} -body {
    dolay::sweep::legal_expression [file join $root signoff dolay.toml] nocell
} -returnCodes error -match glob -result {dolay: */dolay.toml has no \[\[cell\]\] nocell}

test schematic-legal-3 {a missing configuration fails} -body {
    dolay::sweep::legal_expression [file join $cases absent.toml] dldc4_1
} -returnCodes error -match glob -result {dolay: library configuration */absent.toml not found}

#-----------------------------------------------------------------------------
# Bench with a canned ngspice
#-----------------------------------------------------------------------------

test schematic-bench-1 {a good run prints both corners and passes every target} -body {
    lassign [stubbed good [canned schematic_good.txt] dldc4_1] status output
    set lines [split $output \n]
    list $status \
         [lsearch -inline $lines {corner tt*}] \
         [lsearch -inline $lines {ss.tpd_min_ns = *}] \
         [lsearch -inline $lines {tt.falling_steps = *}] \
         [llength [lsearch -all $lines PASS*]] [lindex $lines end]
} -result {0 {corner tt, 1.8 V, 25 C} {ss.tpd_min_ns = 0.8878} {tt.falling_steps = 1-2 3-4 5-6 7-8 11-12} 6 {PASS rf ss: rf_code0_pct = 0.8334, at most 1.5}}

test schematic-bench-2 {the bench wires the DUT by port name and runs every legal code} -body {
    set decks [glob [file join $root build schematic dldc4_1-*-* run-*-* deck.spice]]
    set deck [split [canned [lindex [lsort -dictionary $decks] end]] \n]
    list [lsearch -inline $deck {xdutf *}] [lsearch -inline $deck {foreach *}]
} -result {{xdutf af s0 s1 s2 s3 0 vdd xf dldc4_1} {foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}}

test schematic-bench-3 {a target past its limit fails the bench} -body {
    set text [string map {"code 14 rise 5.11914 fall 5.08907" "code 14 rise 3.9001 fall 3.8997"} \
                  [canned schematic_good.txt]]
    lassign [stubbed short $text dldc4_1] status output
    list $status [lsearch -all -inline [verdicts $output] FAIL*]
} -result {1 {{FAIL slow tt: tpd_max_ns = 3.8999, at least 4.0}}}

test schematic-bench-4 {an edge that never arrives fails and prints no verdict} -body {
    lassign [stubbed missing [canned schematic_missing_edge.txt] dldc4_1] status output
    list $status [verdicts $output] $output
} -result {1 {} {dolay: code 14: the fall of X did not arrive within 2560 ns}}

test schematic-bench-5 {a garbled line fails and prints no verdict} -body {
    lassign [stubbed garbled [canned schematic_garbled.txt] dldc4_1] status output
    list $status [verdicts $output] $output
} -result {1 {} {dolay: cannot parse delay line 'delay code 3 rise 1.11419 fall'}}

test schematic-bench-6 {a cell without a CDL file fails} -body {
    lassign [stubbed nocdl [canned schematic_good.txt] nocell] status output
    list $status [string match {dolay: CDL file */cells/nocell.cdl not found} $output]
} -result {1 1}

test schematic-bench-7 {no ngspice on PATH fails} -body {
    bench /nonexistent dldc4_1
} -match glob -result {1 {dolay: ngspice not found on PATH*}}

test schematic-bench-8 {the bench takes exactly one cell} -body {
    bench $env(PATH)
} -result {1 {usage: tclsh benches/schematic.tcl CELL}}

#-----------------------------------------------------------------------------
# Simulations of dlcs1_1 at tt
#-----------------------------------------------------------------------------

# dlcs1_1 is one CSI, so its rise and fall differ by a factor of about 3 and
# a swapped edge shows as plainly as a factor of 2.
set netlist [file join $scratch dlcs1_1.spice]
set header  [file join $scratch header.spice]
write $netlist [dolay::models::netlist [file join $root cells dlcs1_1.cdl]]
write $header [dolay::sweep::header tt 25]

proc simulate {codes} {
    global netlist header scratch
    set deck [dolay::sweep::deck "dlcs1_1 schematic test" $header $netlist dlcs1_1 1.8 \
                  $codes [dolay::sweep::edges 1.8] [dolay::sweep::delay_body 1.8]]
    dolay::sweep::delay_read [dolay::sweep::run $deck $scratch] $codes
}

test schematic-window-1 {edges later than the last extension fail, naming the code} -setup {
    set saved [list $dolay::sweep::window $dolay::sweep::extensions]
    set dolay::sweep::window 0.2e-9
    set dolay::sweep::extensions 1
} -body {
    simulate {1}
} -cleanup {
    lassign $saved dolay::sweep::window dolay::sweep::extensions
} -returnCodes error -result {dolay: code 1: the rise of X did not arrive within 0.8 ns
dolay: code 1: the fall of X did not arrive within 0.8 ns}

# tests/cases/schematic_hand.sp measures code 1 with its own sources, cell
# calls and .meas lines
test schematic-hand-1 {code 1 rise and fall agree with a hand-written deck within 0.5%} -body {
    set bench [dict get [simulate {0 1}] 1]

    set folder [file join $scratch hand]
    file mkdir $folder
    file copy -force [file join $cases schematic_hand.sp] $folder
    file copy -force $netlist $header $folder
    write [file join $folder cells.spice] ".include [dolay::sweep::cells]\n"
    set here [pwd]
    cd $folder
    try {
        set output [exec [dolay::sweep::program] -n -b -D num_threads=1 schematic_hand.sp 2>@1]
    } finally {
        cd $here
    }
    if {[regexp -line {^.*(Error|Fatal).*$} $output line]} {
        error "schematic_hand.sp failed: $line"
    }

    set result {}
    foreach edge {rise fall} {
        if {![regexp -line "^hand_$edge\\s*=\\s*(\\S+)" $output -> value]} {
            error "schematic_hand.sp gave no $edge delay"
        }
        set hand [expr {$value * 1e9}]
        set difference [expr {100.0 * ([dict get $bench $edge] - $hand) / $hand}]
        puts [format "schematic-hand-1: %s bench %.4f ns hand %.4f ns difference %.3f %%" \
                  $edge [dict get $bench $edge] $hand $difference]
        lappend result [expr {abs($difference) <= 0.5}]
    }
    lappend result [expr {[dict get $bench fall] > 2 * [dict get $bench rise]}]
} -result {1 1 1}

cleanupTests
