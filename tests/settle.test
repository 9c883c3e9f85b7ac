#-----------------------------------------------------------------------------
# settle.test: settle bench, deck writer and ngspice runner
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests settle-[pid]]
file delete -force $scratch
file mkdir $scratch
namespace eval dolay {}
source [file join $root tcl sweep.tcl]

proc canned {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc report {name codes} {
    dolay::sweep::settle_report [canned $name] $codes
}

proc worst {name} {
    lassign [dolay::sweep::settle_worst [dolay::sweep::settle_read [canned $name] {0 1}]] \
        value code order
    list [format %.3f $value] $code $order
}

# exec adds its own line when a program exits non-zero
proc exited {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

# A folder holding an ngspice that prints the given text and exits with status
proc stub {name text {status 0}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set output [file join $folder output.txt]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    set program [file join $folder ngspice]
    set handle [open $program w]
    puts $handle "#!/bin/sh\n/bin/cat '$output'\nexit $status"
    close $handle
    file attributes $program -permissions 0755
    return $folder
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

# The bench in a tclsh of its own, from the project root, with its run folder
# under the scratch folder
proc bench {run settings args} {
    global root cases scratch env
    set defaults [list \
        SIGNOFF_HEADER  [file join $cases settle_header.spice] \
        SIGNOFF_NETLIST [file join $cases settle_cell.spice] \
        SIGNOFF_DIR     [file join $scratch $run] \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_CORNER  tt]
    with_env [dict merge $defaults $settings] {
        set here [pwd]
        cd $root
        set status [catch {exec [info nameofexecutable] benches/settle.tcl {*}$args 2>@1} output]
        cd $here
    }
    list $status [exited $output]
}

proc stubbed {name text args} {
    global env
    set folder [stub $name $text]
    bench $name [list PATH $folder:$env(PATH)] dlcs1_1 {*}$args
}

proc figure {output} {
    string match *settle_short_pct* $output
}

#-----------------------------------------------------------------------------
# Worst case
#-----------------------------------------------------------------------------

test settle-worst-1 {rise-first worse, at code 0, fall-first worst at code 1} -body {
    worst settle_worst_rise.txt
} -result {30.000 0 rise_first}

test settle-worst-2 {fall-first worse, at code 1, rise-first worst at code 0} -body {
    worst settle_worst_fall.txt
} -result {30.000 1 fall_first}

test settle-report-1 {table by code, then the worst case and the figure last} -body {
    report settle_worst_rise.txt {0 1}
} -result {code       rise      fall      next      next      short      short    spacing    spacing
             ns        ns   rise ns   fall ns     rise %     fall %    rise ns    fall ns
0        1.0000    2.0000    0.9000    1.4000      10.00      30.00     0.5000     0.5000
1        1.2000    2.4000    0.9000    1.9200      25.00      20.00     0.5000     0.5000

worst: code 0, rise-first
settle_short_pct = 30.000}

test settle-later-1 {next edges later than settled give negative shortfalls} -body {
    set table [dolay::sweep::settle_read [canned settle_later.txt] {0 1}]
    set shortfalls [dolay::sweep::settle_shortfalls [dict get $table 0]]
    list [format %.3f [dict get $shortfalls rise_first]] \
         [format %.3f [dict get $shortfalls fall_first]] \
         [lindex [split [report settle_later.txt {0 1}] \n] end]
} -result {-5.000 -2.000 {settle_short_pct = -2.000}}

#-----------------------------------------------------------------------------
# Spacing
#-----------------------------------------------------------------------------

test settle-spacing-1 {spacing 4.9 ps off in each direction passes} -body {
    dolay::sweep::settle_check [dolay::sweep::settle_read [canned settle_spacing_inside.txt] {0 1}]
} -result {}

test settle-spacing-2 {spacing 5.1 ps short fails} -body {
    report settle_spacing_outside.txt {0 1}
} -returnCodes error \
  -result {dolay: code 1, fall-first: A followed X by 0.4949 ns, not 0.5000 ns within 0.0050 ns}

#-----------------------------------------------------------------------------
# Reader failures
#-----------------------------------------------------------------------------

test settle-read-1 {a next edge that never arrives fails} -body {
    report settle_missing_next.txt {0 1}
} -returnCodes error \
  -result {dolay: code 1, fall-first: the next rise of X did not arrive within 640 ns}

test settle-read-2 {a line cut short fails} -body {
    report settle_garbled.txt {0 1}
} -returnCodes error \
  -result {dolay: cannot parse settle line 'settle code 1 rise_first spacing 0.5 next'}

test settle-read-3 {a code missing from the run fails} -body {
    report settle_missing_code.txt {0 1}
} -returnCodes error -result {dolay: the run gives no figures for code 1}

test settle-read-4 {a code that was not asked for fails} -body {
    report settle_worst_rise.txt {0}
} -returnCodes error -result {dolay: the run gives code 1, which was not asked for}

test settle-read-5 {an empty run fails} -body {
    report settle_header.spice {0}
} -returnCodes error -result {dolay: the run gives no figures for code 0}

test settle-read-6 {a settled delay that is not positive fails} -body {
    dolay::sweep::settle_read [string map {"rise 1.2 fall" "rise 0 fall"} \
        [canned settle_worst_rise.txt]] {0 1}
} -returnCodes error -result {dolay: code 1 has a settled rise of 0.0 ns}

#-----------------------------------------------------------------------------
# Ports, codes and deck
#-----------------------------------------------------------------------------

test settle-ports-1 {ports from a .subckt line and its continuation} -body {
    dolay::sweep::ports [file join $cases settle_cell.spice] dlcs1_1
} -result {X VPWR VGND S3 S2 S1 S0 A VNB VPB}

test settle-ports-2 {a netlist without the cell fails} -body {
    dolay::sweep::ports [file join $cases settle_cell.spice] dldc4_1
} -returnCodes error -match glob -result {dolay: */settle_cell.spice has no subcircuit dldc4_1}

test settle-ports-3 {a missing netlist fails} -body {
    dolay::sweep::ports [file join $cases absent.spice] dlcs1_1
} -returnCodes error -match glob -result {dolay: netlist */absent.spice not found}

test settle-instance-1 {nodes follow the port order of the subcircuit} -body {
    dolay::sweep::instance xdut dlcs1_1 {X VPWR VGND A} {A a VGND 0 VPWR vdd X x}
} -result {xdut x vdd 0 a dlcs1_1}

test settle-instance-2 {a port without a node fails} -body {
    dolay::sweep::instance xdut dlcs1_1 {X VPWR VGND A} {A a VGND 0 X x}
} -returnCodes error -result {dolay: port VPWR of dlcs1_1 has no node in the testbench}

test settle-instance-3 {a node for a port the cell lacks fails} -body {
    dolay::sweep::instance xdut dlcs1_1 {X A} {A a X x S0 s0}
} -returnCodes error -result {dolay: dlcs1_1 has no port S0}

test settle-bits-1 {code pins with a gap fail} -body {
    dolay::sweep::bits [dolay::sweep::ports [file join $cases settle_gap.spice] gap_1]
} -returnCodes error -result {dolay: code pins S0, S1, S3 are not S0 upwards}

test settle-legal-1 {code 15 of a four-bit cell is illegal} -body {
    dolay::sweep::legal {!(S3 & S2 & S1 & S0)} {S0 S1 S2 S3}
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}

test settle-legal-2 {no expression makes every code legal} -body {
    dolay::sweep::legal "" {S0 S1}
} -result {0 1 2 3}

test settle-legal-3 {an expression that is not a code rule fails} -body {
    dolay::sweep::legal {S0 ; exit} {S0 S1}
} -returnCodes error -result {dolay: cannot read the legal expression 'S0 ; exit'}

test settle-deck-1 {the deck includes header and netlist and wires the DUT by port name} -body {
    set header  [file join $cases settle_header.spice]
    set netlist [file join $cases settle_cell.spice]
    set deck [dolay::sweep::deck "title" $header $netlist dlcs1_1 1.8 {3} \
                  {{r "pulse(0 1.8 1n 50p 50p 1 2)"}} "  echo body"]
    set lines [split $deck \n]
    list [lindex $lines 0] \
         [expr {".include $header" in $lines}] \
         [expr {".include $netlist" in $lines}] \
         [expr {".option reltol=1e-5 chgtol=1e-18" in $lines}] \
         [lsearch -inline $lines {xdutr *}] \
         [lsearch -inline $lines {xloadr4 *}] \
         [lsearch -inline $lines {foreach *}] \
         [lsearch -inline $lines {*alter vs3*}]
} -result {title 1 1 1 {xdutr xr vdd 0 s3 s2 s1 s0 ar 0 vdd dlcs1_1} {xloadr4 xr 0 0 vdd vdd yr4 sky130_fd_sc_hd__inv_1} {foreach code 3} {  alter vs3 dc = $&s3}}

test settle-deck-2 {a cell that ties its own wells gets the rails alone} -body {
    set header  [file join $cases settle_header.spice]
    set netlist [file join $cases settle_tied.spice]
    set deck [dolay::sweep::deck "title" $header $netlist tied_2 1.8 {1} \
                  {{r "pulse(0 1.8 1n 50p 50p 1 2)"}} "  echo body"]
    set lines [split $deck \n]
    list [lsearch -inline $lines {xdutr *}] [lsearch -inline $lines {xdriverr *}]
} -result {{xdutr xr vdd 0 s1 s0 ar tied_2} {xdriverr inr 0 0 vdd vdd ar sky130_fd_sc_hd__buf_1}}

#-----------------------------------------------------------------------------
# Runner
#-----------------------------------------------------------------------------

test settle-run-1 {an Error line fails the run} -body {
    set folder [stub run-error "settle code 7 start\nError: unknown subckt: xdutr\n"]
    with_env [list PATH $folder] {
        dolay::sweep::run "deck\n" $scratch {^settle code \d+ start$}
    }
} -returnCodes error -match glob \
  -result {dolay: ngspice failed after 'settle code 7 start': Error: unknown subckt: xdutr (*/ngspice.log)}

test settle-run-2 {a Fatal line fails the run} -body {
    set folder [stub run-fatal "Fatal: Pclm = -1 is not positive\n"]
    with_env [list PATH $folder] {
        dolay::sweep::run "deck\n" $scratch
    }
} -returnCodes error -match glob -result {dolay: ngspice failed: Fatal: Pclm = -1 is not positive (*)}

test settle-run-3 {a non-zero exit fails the run} -body {
    set folder [stub run-status [canned settle_worst_rise.txt] 3]
    with_env [list PATH $folder] {
        dolay::sweep::run "deck\n" $scratch
    }
} -returnCodes error -match glob -result {dolay: ngspice failed: exit status 3 (*)}

test settle-run-4 {no ngspice on PATH fails} -body {
    with_env {PATH ""} {
        dolay::sweep::run "deck\n" $scratch
    }
} -returnCodes error -match glob -result {dolay: ngspice not found*}

test settle-run-5 {each run gets a fresh folder with its deck and log} -body {
    set folder [stub run-fresh "fine\n"]
    with_env [list PATH $folder] {
        dolay::sweep::run "deck one\n" $scratch
        dolay::sweep::run "deck two\n" $scratch
    }
    set runs [lsort [glob -directory $scratch run-[pid]-*]]
    set runs [lrange $runs end-1 end]
    list [llength [lsort -unique $runs]] \
         [lmap run $runs {string trim [canned [file join $run deck.spice]]}] \
         [string trim [canned [file join [lindex $runs 1] ngspice.log]]]
} -result {2 {{deck one} {deck two}} fine}

#-----------------------------------------------------------------------------
# Bench with a canned ngspice
#-----------------------------------------------------------------------------

test settle-bench-1 {a good run prints the table and the figure last} -body {
    lassign [stubbed bench-good [canned settle_worst_fall.txt] -codes {0 1}] status output
    list $status [lindex [split $output \n] end]
} -result {0 {settle_short_pct = 30.000}}

test settle-bench-2 {the bench wires the DUT by port name} -body {
    set decks [glob [file join $scratch bench-good run-*-* deck.spice]]
    lsearch -inline [split [canned [lindex $decks 0]] \n] {xdutf *}
} -result {xdutf xf vdd 0 s3 s2 s1 s0 af 0 vdd dlcs1_1}

test settle-bench-3 {a next edge that never arrives fails and prints no figure} -body {
    lassign [stubbed bench-missing [canned settle_missing_next.txt] -codes {0 1}] status output
    list $status [figure $output] $output
} -result {1 0 {dolay: code 1, fall-first: the next rise of X did not arrive within 640 ns}}

test settle-bench-4 {a garbled line fails and prints no figure} -body {
    lassign [stubbed bench-garbled [canned settle_garbled.txt] -codes {0 1}] status output
    list $status [figure $output] $output
} -result {1 0 {dolay: cannot parse settle line 'settle code 1 rise_first spacing 0.5 next'}}

test settle-bench-5 {a missing code fails and prints no figure} -body {
    lassign [stubbed bench-code [canned settle_missing_code.txt] -codes {0 1}] status output
    list $status [figure $output] $output
} -result {1 0 {dolay: the run gives no figures for code 1}}

test settle-bench-6 {an ngspice error fails and prints no figure} -body {
    set text "[canned settle_worst_fall.txt]Error: measure  txf2  when(WHEN) : out of interval\n"
    lassign [stubbed bench-error $text -codes {0 1}] status output
    list $status [figure $output]
} -result {1 0}

test settle-bench-7 {the illegal code 15 is refused} -body {
    stubbed bench-illegal [canned settle_worst_fall.txt] -codes {14 15}
} -result {1 {settle: code 15 is not a legal code of dlcs1_1}}

test settle-bench-8 {the bench fails outside signoff} -body {
    bench bench-bare {SIGNOFF_NETLIST ""} dlcs1_1 -codes 0
} -result {1 {settle: SIGNOFF_NETLIST is not set; the bench runs under signoff}}

#-----------------------------------------------------------------------------
# Simulations of the schematic, code 11 at tt
#-----------------------------------------------------------------------------

# The cell without its completion path falls short by tens of percent, so
# the comparison with spacing.sp below would show a factor of 2 or a swapped
# order, where the completed cell is within a fraction of a percent.
set netlist [file join $root build spacing dlcs1_1.spice]
set header  [file join $scratch header.spice]
exec [info nameofexecutable] [file join $root benches cdl2spice.tcl] \
    [file join $cases dlcs1_1_open.cdl] $netlist
set handle [open $header w]
puts -nonewline $handle [dolay::sweep::header tt 25]
close $handle

# The settle deck of code 11 with the first window and its extensions
# replaced. From 0.5 ns, one extension reaches 2 ns, before X rises at about
# 2.05 ns, and two reach 8 ns, after X falls at about 4.6 ns.
proc windowed {extensions} {
    global netlist header scratch
    set saved [list $dolay::sweep::window $dolay::sweep::extensions]
    set dolay::sweep::window 0.5e-9
    set dolay::sweep::extensions $extensions
    try {
        set copies {{r "pulse(0 1.8 1n 50p 50p 1 2)"} {f "pulse(1.8 0 1n 50p 50p 1 2)"}}
        set deck [dolay::sweep::deck "dlcs1_1 window test" $header $netlist dlcs1_1 1.8 {11} \
                      $copies [dolay::sweep::settle_body 1.8]]
        set output [dolay::sweep::run $deck $scratch]
        dolay::sweep::settle_read $output {11}
    } finally {
        lassign $saved dolay::sweep::window dolay::sweep::extensions
    }
}

test settle-window-1 {edges later than the last extension fail, naming code and order} -body {
    windowed 1
} -returnCodes error -result {dolay: code 11, rise-first: the settled rise of X did not arrive within 2 ns
dolay: code 11, fall-first: the settled fall of X did not arrive within 2 ns}

test settle-window-2 {edges within the last extension are measured} -body {
    dict keys [dict get [windowed 2] 11]
} -result {rise fall spacing_rise_first next_fall spacing_fall_first next_rise}

# The settle bench against the hand-written spacing deck, which places its
# second edge from the settled buffer delays without correction
test settle-second-1 {code 11 shortfalls agree with benches/spacing.sp within 0.5 points} -body {
    lassign [bench second [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] \
                 dlcs1_1 -codes 11] status output
    if {$status} {
        error $output
    }
    set row [lsearch -inline [split $output \n] {11 *}]
    set settle [dict create fall_first [lindex $row 5] rise_first [lindex $row 6]]

    set here [pwd]
    cd $root
    try {
        set spacing [exec ngspice -n -b -D num_threads=1 -D code=11 -D only=0.5 \
                         benches/spacing.sp 2>@1]
    } finally {
        cd $here
    }
    if {[regexp -line {^.*(Error|Fatal).*$} $spacing line]} {
        error "spacing.sp failed: $line"
    }
    set hand [dict create]
    foreach {line order value} [regexp -all -inline -line \
            {^spacing (\w+) set_ns 0.5 .* shortfall_pct (\S+)$} $spacing] {
        dict set hand $order $value
    }
    set result {}
    foreach order {rise_first fall_first} {
        if {![dict exists $hand $order]} {
            error "spacing.sp gave no $order shortfall at 0.5 ns"
        }
        set difference [expr {[dict get $settle $order] - [dict get $hand $order]}]
        puts [format "settle-second-1: %s settle %.2f %% spacing.sp %.2f %% difference %.2f points" \
                  $order [dict get $settle $order] [dict get $hand $order] $difference]
        lappend result [expr {abs($difference) <= 0.5}]
    }
    return $result
} -result {1 1}

cleanupTests
