#-----------------------------------------------------------------------------
# sweep.test: code sweep, its CSV and its figures
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests sweep-[pid]]
file delete -force $scratch
file mkdir $scratch
lappend auto_path $root
package require dolay

proc canned {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc figures {name bits} {
    global cases
    dolay::sweep::sweep_figures [dolay::sweep::csv_read [file join $cases $name]] $bits
}

# Named figures of a case, each to four places
proc pick {name bits keys} {
    set figures [figures $name $bits]
    lmap key $keys {
        if {![dict exists $figures $key]} {
            string cat "no $key"
        } else {
            format %.4f [dict get $figures $key]
        }
    }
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
    write [file join $folder output.txt] $text
    set program [file join $folder ngspice]
    write $program "#!/bin/sh\n/bin/cat '[file join $folder output.txt]'\nexit $status\n"
    file attributes $program -permissions 0755
    return $folder
}

# The bench in a tclsh of its own, from the project root, with settings
# replaced in its environment and its run folder under the scratch folder
proc bench {run settings args} {
    global root cases scratch env
    set values [dict merge [list \
        SIGNOFF_HEADER  [file join $cases settle_header.spice] \
        SIGNOFF_NETLIST [file join $cases settle_cell.spice] \
        SIGNOFF_DIR     [file join $scratch $run] \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_VNEAR   1.0 \
        SIGNOFF_CORNER  tt] $settings]
    set saved [array get env]
    try {
        dict for {name value} $values {
            if {$value eq ""} {
                unset -nocomplain env($name)
            } else {
                set env($name) $value
            }
        }
        set here [pwd]
        cd $root
        set status [catch {exec [info nameofexecutable] benches/sweep.tcl {*}$args 2>@1} output]
        cd $here
    } finally {
        foreach name [dict keys $values] {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset -nocomplain env($name)
            }
        }
    }
    list $status [exited $output]
}

proc stubbed {name text} {
    global env
    bench $name [list PATH [stub $name $text]:$env(PATH)] dlcs1_1 -codes {0 1 2 4 8}
}

# Lines of the form name = value
proc printed {output} {
    lmap line [split $output \n] {
        if {![regexp {^\s*\w+\s*=} $line]} continue
        set line
    }
}

#-----------------------------------------------------------------------------
# Figures from hand-made CSV files
#-----------------------------------------------------------------------------

# sweep_first.csv holds the fastest code, the smallest mismatch and the worst
# margin first, sweep_last.csv the other way round.
test sweep-figures-1 {fastest and slowest code, fastest first} -body {
    pick sweep_first.csv S0 {tpd_min_ns tpd_max_ns range_ratio}
} -result {1.0500 2.3000 2.1905}

test sweep-figures-2 {fastest and slowest code, fastest last} -body {
    pick sweep_last.csv S0 {tpd_min_ns tpd_max_ns range_ratio}
} -result {1.0500 2.3000 2.1905}

test sweep-figures-3 {worst rise and fall mismatch, at the last code} -body {
    pick sweep_first.csv S0 rf_mismatch_pct
} -result 26.0870

test sweep-figures-4 {worst rise and fall mismatch, at the first code} -body {
    pick sweep_last.csv S0 rf_mismatch_pct
} -result 26.0870

# Two codes worked by hand. Code 0 runs 1.0 and 1.1 ns at 1.8 V and 10 and
# 13.2 ns at 1.0 V, so its VSDRs are 10 and 12; code 1 runs 2.0 and 2.6 ns,
# then 30 and 31.2 ns, so 15 and 12. The largest VSDR is 15, so the margins
# are 15/10 - 1 = 50% and 15/12 - 1 = 25%, with a mean of 37.5%. The VSDR
# mismatches are 2/11 = 18.18% and 3/13.5 = 22.22%.
test sweep-margin-1 {margins and VSDR mismatch of two codes, worked by hand} -body {
    pick sweep_first.csv S0 {margin_worst_pct margin_avg_pct vsdr_rf_mismatch_pct}
} -result {50.0000 37.5000 22.2222}

test sweep-margin-2 {the worst margin at the last code} -body {
    pick sweep_last.csv S0 {margin_worst_pct margin_avg_pct vsdr_rf_mismatch_pct}
} -result {50.0000 37.5000 40.0000}

test sweep-figures-5 {a good order, and a falling single-bit step} -body {
    list [dict get [figures sweep_first.csv S0] weight_order] \
         [dict get [figures sweep_last.csv S0] weight_order]
} -result {1 0}

test sweep-mono-1 {a step whose rise alone falls counts} -body {
    set figures [figures sweep_rise_down.csv {S0 S1}]
    dict with figures {}
    list $nonmono_steps $falling_steps $weight_order
} -result {1 1-2 1}

test sweep-mono-2 {a step whose fall alone falls counts} -body {
    set figures [figures sweep_fall_down.csv {S0 S1}]
    dict with figures {}
    list $nonmono_steps $falling_steps $weight_order
} -result {1 2-3 1}

test sweep-order-1 {single-bit steps out of order} -body {
    set figures [figures sweep_order_swapped.csv {S0 S1}]
    list [dict get $figures weight_order] [dict get $figures nonmono_steps]
} -result {0 1}

test sweep-order-2 {two single-bit steps exactly equal} -body {
    set figures [figures sweep_order_equal.csv {S0 S1}]
    list [dict get $figures weight_order] [dict get $figures nonmono_steps]
} -result {0 0}

test sweep-order-3 {a partial code list gives no order} -body {
    set rows [lrange [dolay::sweep::csv_read [file join $cases sweep_order_equal.csv]] 1 end]
    dict exists [dolay::sweep::sweep_figures $rows {S0 S1}] weight_order
} -result 0

# Energy of one code by hand. Rise: 1.8 V * 60 fC less the idle power at
# A = 0 (1000 nW) for 1 ns and at A = 1 (2000 nW) for 39 ns, less
# 1.8 V * 10 fC into the fan-out: 108 - 79 - 18 = 11 fJ. Fall: 1.8 V * 50 fC
# less 2000 nW for 2 ns and 1000 nW for 38 ns: 90 - 42 = 48 fJ.
test sweep-energy-1 {energy of each edge and the mean, worked by hand} -body {
    set row [lindex [dolay::sweep::csv_read [file join $cases sweep_energy.csv]] 0]
    list [format %.4f [dolay::sweep::edge_energy $row rise]] \
         [format %.4f [dolay::sweep::edge_energy $row fall]] \
         {*}[pick sweep_energy.csv {} {ept_fj idle_nw}]
} -result {11.0000 48.0000 29.5000 1500.0000}

test sweep-near-1 {an edge missing at vnear gives near_ok 0 and no VSDR figure} -body {
    set figures [figures sweep_near_late.csv S0]
    list [dict get $figures near_ok] [dict get $figures late_edges] \
         [dict exists $figures vsdr_rf_mismatch_pct] [dict exists $figures margin_worst_pct] \
         [format %.4f [dict get $figures tpd_max_ns]]
} -result {0 {{1 fall}} 0 0 2.3000}

test sweep-near-2 {every edge at vnear gives near_ok 1} -body {
    dict get [figures sweep_first.csv S0] near_ok
} -result 1

test sweep-nominal-1 {an edge missing at the nominal supply fails} -body {
    figures sweep_nom_late.csv S0
} -returnCodes error \
  -result {dolay: code 1: the rise of X did not arrive within 2560 ns at the nominal supply}

test sweep-nominal-2 {a code given twice at one supply fails} -body {
    set rows [dolay::sweep::csv_read [file join $cases sweep_first.csv]]
    dolay::sweep::sweep_figures [list {*}$rows [lindex $rows 0]] S0
} -returnCodes error -result {dolay: code 0 appears twice at the nom supply}

#-----------------------------------------------------------------------------
# CSV
#-----------------------------------------------------------------------------

test sweep-csv-1 {a line with a field missing fails} -body {
    dolay::sweep::csv_read [file join $cases sweep_short_line.csv]
} -returnCodes error -match glob -result {dolay: */sweep_short_line.csv line 3 has 14 fields, not 15}

test sweep-csv-2 {a figure that is not a number fails} -body {
    dolay::sweep::csv_read [file join $cases sweep_letters.csv]
} -returnCodes error -match glob -result {dolay: */sweep_letters.csv line 2: fall_ns is '1.l', not a number}

test sweep-csv-3 {a file without the header fails} -body {
    dolay::sweep::csv_read [file join $cases sweep_no_header.csv]
} -returnCodes error -match glob -result {dolay: */sweep_no_header.csv does not start with the sweep columns}

test sweep-csv-4 {a missing file fails} -body {
    dolay::sweep::csv_read [file join $cases absent.csv]
} -returnCodes error -match glob -result {dolay: sweep CSV */absent.csv not found}

test sweep-csv-5 {rows written and read back are equal} -body {
    set rows [dolay::sweep::csv_read [file join $cases sweep_near_late.csv]]
    set path [dolay::sweep::csv_write [file join $scratch again.csv] $rows]
    expr {[dolay::sweep::csv_read $path] eq $rows}
} -result 1

#-----------------------------------------------------------------------------
# Run reader
#-----------------------------------------------------------------------------

test sweep-read-1 {a good run gives a row per code and supply} -body {
    set rows [dolay::sweep::sweep_read [canned sweep_run_good.txt] {0 1 2 4 8} {nom 1.8 near 1.0}]
    set row [lindex $rows 1]
    list [llength $rows] [dict get $row code] [dict get $row supply] \
         [format %.4f [dict get $row rise_ns]] [format %.4f [dict get $row fall_ns]] \
         [dict get $row load_charge_fc]
} -result {10 0 near 20.0000 22.0000 6}

test sweep-read-2 {a missing edge is kept with empty figures} -body {
    set rows [dolay::sweep::sweep_read [canned sweep_run_near_late.txt] {0 1 2 4 8} {nom 1.8 near 1.0}]
    set row [lindex $rows end]
    list [dict get $row fall_arrived] [dict get $row fall_ns] [dict get $row window_ns]
} -result {0 {} 2560}

test sweep-read-3 {a line cut short fails} -body {
    dolay::sweep::sweep_read [canned sweep_run_garbled.txt] {0 1 2 4 8} {nom 1.8 near 1.0}
} -returnCodes error -result {dolay: cannot parse sweep line 'sweep code 2 near idle low 0.01 high'}

test sweep-read-4 {a supply that was not run fails} -body {
    dolay::sweep::sweep_read [canned sweep_run_good.txt] {0 1 2 4 8} {nom 1.8}
} -returnCodes error -result {dolay: the run gives supply near, which was not asked for}

test sweep-read-5 {a code without its lines fails} -body {
    dolay::sweep::sweep_read [canned sweep_run_good.txt] {0 1 2 3 4 8} {nom 1.8 near 1.0}
} -returnCodes error -result {dolay: the run gives no nom supply figures for code 3}

test sweep-read-6 {an edge given twice fails} -body {
    set text [canned sweep_run_good.txt]
    append text "sweep code 8 near fall a 1.3 x 64.3 charge 30 load -6 within 160\n"
    dolay::sweep::sweep_read $text {0 1 2 4 8} {nom 1.8 near 1.0}
} -returnCodes error -result {dolay: code 8 at the near supply gives fall_arrived twice}

test sweep-read-7 {edges of one transient with different windows fail} -body {
    set text [string map {"x 69.5 charge 30 load -6 within 160" "x 69.5 charge 30 load -6 within 640"} \
                  [canned sweep_run_good.txt]]
    dolay::sweep::sweep_read $text {0 1 2 4 8} {nom 1.8 near 1.0}
} -returnCodes error -result {dolay: code 8 at the near supply gives window_ns twice}

#-----------------------------------------------------------------------------
# Bench with a canned ngspice
#-----------------------------------------------------------------------------

# Code 8 alone runs 22 times slower at vnear on its fall, every other edge 20
# times, so the margins are 22/20 - 1 = 10% and the VSDR mismatch 2/21
test sweep-bench-1 {a good run prints every figure and writes its CSV} -body {
    lassign [stubbed bench-good [canned sweep_run_good.txt]] status output
    list $status [printed $output] \
         [llength [split [string trim [canned [file join $scratch bench-good tt.csv]]] \n]]
} -result {0 {{tpd_min_ns = 1.0500} {tpd_max_ns = 3.0500} {range_ratio = 2.9048} {rf_mismatch_pct = 9.5238} {vsdr_rf_mismatch_pct = 9.5238} {margin_avg_pct = 10.0000} {margin_worst_pct = 10.0000} {nonmono_steps = 0} {weight_order = 1} {near_ok = 1} {idle_nw = 0.0600} {ept_fj = 89.9976}} 11}

test sweep-vsdr-1 {the bench prints the VSDR of each code: code 8 at 20 and 22} -body {
    lassign [stubbed bench-vsdr [canned sweep_run_good.txt]] status output
    list $status [lsearch -inline -regexp [split $output \n] {^8 +2}] \
         [lsearch -inline -regexp [split $output \n] {^0 +2}]
} -result {0 {8        20.000    22.000      9.52} {0        20.000    20.000      0.00}}

test sweep-vsdr-2 {figures without VSDR give no table} -body {
    dolay::sweep::vsdr_format {tpd_min_ns 1.0 near_ok 0}
} -result {}

test sweep-bench-2 {the deck meters the DUT supply and its fan-out} -body {
    set decks [glob [file join $scratch bench-good run-*-* deck.spice]]
    set lines [split [canned [lindex $decks 0]] \n]
    list [lsearch -inline $lines {xdutr *}] [lsearch -inline $lines {vsupr *}] \
         [lsearch -inline $lines {vloadr *}] [lsearch -inline $lines {xloadr1 *}]
} -result {{xdutr xr vpwrr 0 s3 s2 s1 s0 ar 0 vpwrr dlcs1_1} {vsupr vdd vpwrr 0} {vloadr xr xlr 0} {xloadr1 xlr 0 0 vdd vdd yr1 sky130_fd_sc_hd__inv_1}}

test sweep-bench-3 {an edge late at vnear prints near_ok 0 and no VSDR figure} -body {
    lassign [stubbed bench-near [canned sweep_run_near_late.txt]] status output
    list $status [lsearch -all -inline [printed $output] {near_ok*}] \
         [llength [lsearch -all [printed $output] {*vsdr*}]] \
         [llength [lsearch -all [printed $output] {margin*}]]
} -result {0 {{near_ok = 0}} 0 0}

test sweep-bench-4 {an edge late at the nominal supply fails and prints no figure} -body {
    lassign [stubbed bench-nominal [canned sweep_run_nom_late.txt]] status output
    list $status [printed $output] [lindex [split $output \n] end]
} -result {1 {} {dolay: code 4: the rise of X did not arrive within 2560 ns at the nominal supply}}

test sweep-bench-5 {a garbled line fails and prints no figure} -body {
    lassign [stubbed bench-garbled [canned sweep_run_garbled.txt]] status output
    list $status [printed $output] [lindex [split $output \n] end]
} -result {1 {} {dolay: cannot parse sweep line 'sweep code 2 near idle low 0.01 high'}}

test sweep-bench-6 {an ngspice error fails and prints no figure} -body {
    set text "[canned sweep_run_good.txt]Error: no such vector xr\n"
    lassign [stubbed bench-error $text] status output
    list $status [printed $output] [string match {dolay: ngspice failed after 'sweep code 8 start': Error: no such vector xr*} \
                                        [lindex [split $output \n] end]]
} -result {1 {} 1}

test sweep-bench-7 {a missing netlist fails and prints no figure} -body {
    lassign [bench bench-netlist [list SIGNOFF_NETLIST [file join $cases absent.spice]] dlcs1_1] \
        status output
    list $status [printed $output] $output
} -match glob -result {1 {} {sweep: */absent.spice not found}}

test sweep-bench-8 {the bench fails outside signoff} -body {
    bench bench-bare {SIGNOFF_VNEAR ""} dlcs1_1 -codes 0
} -result {1 {sweep: SIGNOFF_VNEAR is not set; the bench runs under signoff}}

test sweep-bench-9 {the illegal code 15 is refused} -body {
    bench bench-illegal {} dlcs1_1 -codes {14 15}
} -result {1 {sweep: code 15 is not a legal code of dlcs1_1}}

#-----------------------------------------------------------------------------
# Windows, with behavioural cells in ngspice
#-----------------------------------------------------------------------------

set header [file join $scratch header.spice]
write $header [dolay::sweep::header tt 25]

# The cells of sweep_late.spice follow A after 1 ns at 1.8 V, and after
# 2.5 us or 2.6 us at 1.0 V. The last extension reaches 2.56 us.
proc late {cell} {
    global header cases scratch
    set rows [dolay::sweep::measure $cell tt $header [file join $cases sweep_late.spice] \
                  {0} {nom 1.8 near 1.0} $scratch]
    dolay::sweep::sweep_figures $rows {}
}

test sweep-window-1 {an edge inside the last extension at vnear is measured} -body {
    set figures [late late_in]
    list [dict get $figures near_ok] [format %.1f [dict get $figures vsdr 0 rise]]
} -result {1 2500.0}

test sweep-window-2 {an edge past the last extension at vnear is a late edge} -body {
    set figures [late late_out]
    list [dict get $figures near_ok] [dict get $figures late_edges] \
         [format %.3f [dict get $figures tpd_min_ns]]
} -result {0 {{0 rise} {0 fall}} 1.000}

test sweep-window-3 {an edge past the last extension at the nominal supply fails} -body {
    late late_nom
} -returnCodes error \
  -result {dolay: code 0: the rise of X did not arrive within 2560 ns at the nominal supply}

#-----------------------------------------------------------------------------
# Command
#-----------------------------------------------------------------------------

test sweep-command-1 {a missing netlist names the extraction to run} -body {
    dolay::sweep dlcs1_1 -netlist [file join $scratch absent.spice]
} -returnCodes error -match glob \
  -result {dolay: no netlist */absent.spice; run 'signoff extract signoff/dolay.toml dlcs1_1' first}

test sweep-command-2 {an unknown corner fails} -body {
    dolay::sweep dlcs1_1 -corners {tt ff} -netlist [file join $cases settle_cell.spice]
} -returnCodes error -result {dolay: unknown corner 'ff' (known: tt ss)}

test sweep-command-3 {a supply list without the nominal supply fails} -body {
    dolay::sweep dlcs1_1 -vdd near -netlist [file join $cases settle_cell.spice]
} -returnCodes error -result {dolay: -vdd must hold nom, because every figure rests on the nominal supply}

test sweep-command-4 {an illegal code fails} -body {
    dolay::sweep dlcs1_1 -codes {3 15} -netlist [file join $cases settle_cell.spice]
} -returnCodes error -result {dolay::sweep: code 15 is not a legal code of dlcs1_1}

#-----------------------------------------------------------------------------
# Hand checks against decks of their own
#-----------------------------------------------------------------------------

# The schematic of dlcs1_1, whose rise is limited by the NMOS sources and its
# fall by the PMOS sources, so its rise and fall VSDRs differ several times
# over and a swapped edge shows as plainly as a factor of 2
set netlist [file join $scratch dlcs1_1.spice]
write $netlist [dolay::models::netlist [file join $root cells dlcs1_1.cdl]]

# One run of sweep_hand.sp at a supply, as a dict of its measures
proc hand {supply} {
    global cases scratch header netlist
    set folder [file join $scratch hand-$supply]
    file mkdir $folder
    file copy -force [file join $cases sweep_hand.sp] $header $netlist $folder
    write [file join $folder supply.spice] ".param supply=$supply half=[expr {$supply / 2.0}]\n"
    write [file join $folder cells.spice] ".include [dolay::sweep::cells]\n"
    set here [pwd]
    cd $folder
    try {
        set output [exec [dolay::sweep::program] -n -b -D num_threads=1 sweep_hand.sp 2>@1]
    } finally {
        cd $here
    }
    if {[regexp -line {^.*(Error|Fatal).*$} $output line]} {
        error "sweep_hand.sp failed: $line"
    }
    set result [dict create]
    foreach name {rise fall idle_low idle_high} {
        if {![regexp -line "^hand_$name\\s*=\\s*(\\S+)" $output -> value]} {
            error "sweep_hand.sp gave no hand_$name at $supply V"
        }
        dict set result $name $value
    }
    return $result
}

set swept [dolay::sweep dlcs1_1 -corners tt -codes 1 -netlist $netlist -out $scratch]
set rows  [dolay::sweep::csv_read [file join $scratch dlcs1_1 tt.csv]]
set nominal [lsearch -inline -index 3 $rows nom]
set near    [lsearch -inline -index 3 $rows near]
set handnom  [hand 1.8]
set handnear [hand 1.0]

test sweep-hand-1 {VSDR of code 1 agrees with a hand-written deck within 2%} -body {
    set result {}
    foreach edge {rise fall} {
        set bench [expr {[dict get $near ${edge}_ns] / [dict get $nominal ${edge}_ns]}]
        set own [expr {[dict get $handnear $edge] / [dict get $handnom $edge]}]
        set difference [expr {100.0 * ($bench - $own) / $own}]
        puts [format "sweep-hand-1: %s VSDR sweep %.3f hand %.3f difference %.3f %%" \
                  $edge $bench $own $difference]
        lappend result [expr {abs($difference) <= 2.0}]
    }
    set vsdr [dict get $swept tt vsdr 1]
    lappend result [expr {[dict get $vsdr fall] > 2 * [dict get $vsdr rise]}]
} -result {1 1 1}

test sweep-hand-4 {delays of code 1 agree with the hand-written deck within 0.5% at both supplies} -body {
    set result {}
    foreach {row own supply} [list $nominal $handnom 1.8 $near $handnear 1.0] {
        foreach edge {rise fall} {
            set bench [dict get $row ${edge}_ns]
            set delay [expr {[dict get $own $edge] * 1e9}]
            set difference [expr {100.0 * ($bench - $delay) / $delay}]
            puts [format "sweep-hand-4: %.1f V %s sweep %.4f ns hand %.4f ns difference %.3f %%" \
                      $supply $edge $bench $delay $difference]
            lappend result [expr {abs($difference) <= 0.5}]
        }
    }
    return $result
} -result {1 1 1 1}

# The idle powers of dlcs1_1 at A = 0 and A = 1 lie within 0.1% of each other,
# so this comparison can't show swapped input levels; sweep-energy-1 does.
test sweep-hand-2 {idle power of code 1 agrees with the op current times the supply within 1%} -body {
    set result {}
    foreach {row own supply} [list $nominal $handnom 1.8 $near $handnear 1.0] {
        foreach {level key} {low idle_low_nw high idle_high_nw} {
            set power [expr {-$supply * [dict get $own idle_$level] * 1e9}]
            set difference [expr {100.0 * ([dict get $row $key] - $power) / $power}]
            puts [format "sweep-hand-2: %.1f V, A %s: sweep %.5f nW, op %.5f nW, difference %.3f %%" \
                      $supply $level [dict get $row $key] $power $difference]
            lappend result [expr {abs($difference) <= 1.0}]
        }
    }
    return $result
} -result {1 1 1 1}

# cap_1 drives 50 fF of its own and the fan-out, whose charge from 0 to 1.8 V
# sweep_fanout.sp measures apart. The rising edge of X draws about C V^2 of
# both from the supply, and the falling edge only what charges the small
# first stage, so a factor of 2 and a swapped edge both show.
test sweep-hand-3 {energy of one edge against C V^2 of its switched capacitance within 20%} -body {
    set rows [dolay::sweep::measure cap_1 tt $header [file join $cases sweep_cap.spice] \
                  {0} {nom 1.8} $scratch]
    set row [lindex $rows 0]

    set folder [file join $scratch fanout]
    file mkdir $folder
    file copy -force [file join $cases sweep_fanout.sp] $header $folder
    write [file join $folder cells.spice] ".include [dolay::sweep::cells]\n"
    set here [pwd]
    cd $folder
    try {
        set output [exec [dolay::sweep::program] -n -b -D num_threads=1 sweep_fanout.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^fanout_charge\s*=\s*(\S+)} $output -> charge]} {
        error "sweep_fanout.sp gave no fanout_charge"
    }
    set fanout [expr {$charge * 1e15 / 1.8}]
    set switched [expr {50.0 + $fanout}]
    set expected [expr {$switched * 1.8 * 1.8}]
    set rise [expr {[dolay::sweep::edge_energy $row rise] + 1.8 * [dict get $row load_charge_fc]}]
    set fall [dolay::sweep::edge_energy $row fall]
    puts [format "sweep-hand-3: fan-out %.2f fF, C V^2 %.2f fJ, rise %.2f fJ, fall %.2f fJ, load %.2f fJ" \
              $fanout $expected $rise $fall [expr {1.8 * [dict get $row load_charge_fc]}]]
    list [expr {abs($rise - $expected) <= 0.2 * $expected}] \
         [expr {abs($fall) <= 0.2 * $expected}] \
         [expr {abs([dict get $row load_charge_fc] - $fanout * 1.8) <= 0.05 * $fanout * 1.8}]
} -result {1 1 1}

cleanupTests
