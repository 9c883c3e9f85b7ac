#-----------------------------------------------------------------------------
# vt.test: threshold extraction deck and the vnear rounding
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests vt-[pid]]
file delete -force $scratch
file mkdir $scratch
namespace eval dolay {}
source [file join $root tcl sweep.tcl]

set bench [dolay::sweep::contents [file join $root benches vt.sp] "threshold deck"]

# Drain-source voltage of the extraction (V)
set vds 0.05

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

#-----------------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------------

# The bench with a header included after its title line, as signoff places
# its own header ahead of the deck
proc headed {deck header} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] ".include $header" {*}[lrange $lines 1 end]] \n]
}

# The bench's rounding lines, from the vnear title to the end of the control
# block
proc rounding {deck} {
    set lines [split $deck \n]
    set first [lsearch -all -exact $lines "* Near-threshold supply"]
    set last  [lsearch -all -exact $lines ".endc"]
    if {[llength $first] != 1 || [llength $last] != 1 || $first > $last} {
        error "vt: the bench has no single vnear section ahead of .endc"
    }
    return [join [lrange $lines $first [expr {$last - 1}]] \n]
}

# A deck of the bench's rounding lines with the thresholds given. It ends
# with quit, because in batch mode ngspice fails a deck that runs no analysis.
proc rounding_deck {settings} {
    global bench
    set lines [list "vt rounding case" ".control"]
    foreach {name value} $settings {
        lappend lines "set $name = $value"
    }
    lappend lines [rounding $bench] quit ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------------
# Printed figures
#-----------------------------------------------------------------------------

# Figures vtn_v, vtp_v and vnear_v of a run. A figure that is missing,
# printed twice or not a number fails.
proc figures {output} {
    variable dolay::sweep::number
    set result [dict create]
    foreach name {vtn_v vtp_v vnear_v} {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $output]
        if {[llength $lines] == 0} {
            error "vt: the run printed no $name"
        }
        if {[llength $lines] > 1} {
            error "vt: the run printed $name twice"
        }
        set line [string trim [lindex $lines 0]]
        if {![regexp "^$name\\s*=\\s*$number\$" $line -> value]} {
            error "vt: cannot read '$line'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc rounded {args} {
    global scratch
    set output [dolay::sweep::run [rounding_deck $args] $scratch]
    lmap value [dict values [figures $output]] {format %.3f $value}
}

#-----------------------------------------------------------------------------
# Extraction in Tcl
#-----------------------------------------------------------------------------

# Pairs of |Vgs| and |Id| from a wrdata file of one sweep
proc sweep_data {path} {
    set data {}
    foreach line [split [dolay::sweep::contents $path "sweep data"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] ||
            ![string is double -strict [lindex $words 1]]} {
            error "vt: cannot read '$line' in $path"
        }
        lappend data [expr {abs([lindex $words 0])}] [expr {abs([lindex $words 1])}]
    }
    if {[llength $data] < 6} {
        error "vt: $path holds too few points"
    }
    return $data
}

# Maximum-gm extrapolation with central differences. A peak at either end
# of the sweep fails.
proc threshold {data} {
    global vds
    set voltages [lmap {voltage current} $data {set voltage}]
    set currents [lmap {voltage current} $data {set current}]
    set last [expr {[llength $voltages] - 1}]
    set best -1
    for {set index 1} {$index < $last} {incr index} {
        set gm [expr {([lindex $currents $index+1] - [lindex $currents $index-1]) /
                      ([lindex $voltages $index+1] - [lindex $voltages $index-1])}]
        if {$best < 0 || $gm > $peak} {
            set best $index
            set peak $gm
        }
    }
    if {$best == 1 || $best == $last - 1} {
        error "vt: gm peaks at an end of the sweep"
    }
    return [expr {[lindex $voltages $best] - [lindex $currents $best] / $peak - $vds / 2.0}]
}

# The pfet has its source and body at 1.8 V here, where the bench holds
# them at ground, so the two decks share only the models and the sizes.
set data [file join $scratch data]
file mkdir $data
set sweeps [string map [list @VDS@ $vds @DATA@ $data] {vt second extraction
vs  s  0 1.8
vdn dn 0 @VDS@
vgn gn 0 0
xn  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdp s  dp @VDS@
vgp s  gp 0
xp  dp gp s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set wr_singlescale
dc vgn 0 1.8 1m
wrdata @DATA@/nfet.txt i(vdn)
dc vgp 0 1.8 1m
wrdata @DATA@/pfet.txt i(vdp)
.endc
.end
}]

#-----------------------------------------------------------------------------
# Runs at tt, 25 C
#-----------------------------------------------------------------------------

set header [write header.spice [dolay::sweep::header tt 25]]

set status [catch {dolay::sweep::run [headed $bench $header] $scratch} printed]
set deck_run [list $status $printed]

set status [catch {
    dolay::sweep::run [headed $sweeps $header] $scratch
    dict create \
        vtn_v [threshold [sweep_data [file join $data nfet.txt]]] \
        vtp_v [threshold [sweep_data [file join $data pfet.txt]]]
} values]
set second_run [list $status $values]

proc deck_figures {} {
    lassign $::deck_run status output
    if {$status} {
        error $output
    }
    figures $output
}

proc second_figures {} {
    lassign $::second_run status output
    if {$status} {
        error $output
    }
    return $output
}

#-----------------------------------------------------------------------------
# Second extraction
#-----------------------------------------------------------------------------

foreach {case name} {1 vtn_v 2 vtp_v} {
    test vt-second-$case "$name of the bench within 5 mV of the second extraction" -body {
        set first  [dict get [deck_figures] $name]
        set second [dict get [second_figures] $name]
        puts [format "vt-second-%d: %s bench %.4f V second %.4f V difference %.2f mV" \
                  $case $name $first $second [expr {1e3 * ($first - $second)}]]
        expr {abs($first - $second) <= 5e-3}
    } -result 1
}

# The specification rows at tt, from the locked limits
test vt-spec-1 {the bench meets the vtn, vtp and vnear rows} -body {
    set limits [dolay::sweep::contents [file join $root signoff dolay.limits.toml] limits]
    set values [deck_figures]
    set result {}
    foreach {row name} {vtn vtn_v vtp vtp_v vnear vnear_v} {
        set text [lindex [regexp -inline "name = \"$row\"\[^\\\[\]*" $limits] 0]
        if {![regexp -line {^min = (\S+)$} $text -> least] ||
            ![regexp -line {^max = (\S+)$} $text -> most]} {
            error "dolay.limits.toml has no bounds for $row"
        }
        set value [dict get $values $name]
        lappend result [expr {$value >= $least && $value <= $most}]
    }
    return $result
} -result {1 1 1}

#-----------------------------------------------------------------------------
# Rounding of vnear
#-----------------------------------------------------------------------------

test vt-vnear-1 {Vtn 0.850 V on a step gives 1.00 V} -body {
    rounded vtn 0.850 vtp 0.700
} -result {0.850 0.700 1.000}

test vt-vnear-2 {|Vtp| 0.850 V on a step gives 1.00 V} -body {
    rounded vtn 0.700 vtp 0.850
} -result {0.700 0.850 1.000}

test vt-vnear-3 {|Vtp| 0.851 V past a step gives 1.05 V} -body {
    rounded vtn 0.743 vtp 0.851
} -result {0.743 0.851 1.050}

test vt-vnear-4 {Vtn 0.851 V past a step gives 1.05 V} -body {
    rounded vtn 0.851 vtp 0.790
} -result {0.851 0.790 1.050}

test vt-vnear-5 {|Vtp| 0.827 V below a step gives 1.00 V} -body {
    rounded vtn 0.743 vtp 0.827
} -result {0.743 0.827 1.000}

test vt-vnear-6 {Vtn 0.827 V below a step gives 1.00 V} -body {
    rounded vtn 0.827 vtp 0.700
} -result {0.827 0.700 1.000}

#-----------------------------------------------------------------------------
# Failures
#-----------------------------------------------------------------------------

test vt-fail-1 {the bench fails against a header without models} -body {
    set bare [write bare.spice ".temp 25\n"]
    dolay::sweep::run [headed $bench $bare] $scratch
} -returnCodes error -match glob -result {dolay: ngspice failed: Error: unknown subckt: xn *}

test vt-fail-2 {the bench fails when the sweep stops short of the gm peak} -body {
    set cut [string map {"dc vg$type 0 1.8 1m" "dc vg$type 0 0.5 1m"} $bench]
    if {$cut eq $bench} {
        error "vt: the bench has no sweep line to cut"
    }
    dolay::sweep::run [headed $cut $header] $scratch
} -returnCodes error -match glob \
  -result {dolay: ngspice failed: Error: gm of Xn peaks at an end of the Vgs sweep *}

test vt-fail-3 {the rounding fails without Vtn} -body {
    rounded vtp 0.827
} -returnCodes error -match glob -result {dolay: ngspice failed: Error: vtn: no such variable. *}

test vt-fail-4 {the rounding fails on a threshold of nan} -body {
    rounded vtn nan vtp 0.827
} -returnCodes error -match glob -result {dolay: ngspice failed: Error: RHS "nan" invalid *}

test vt-fail-5 {a run without vtn_v fails} -body {
    figures "vtp_v = 0.830\nvnear_v = 1\n"
} -returnCodes error -result {vt: the run printed no vtn_v}

test vt-fail-6 {a figure that is not a number fails} -body {
    figures "vtn_v = nan\nvtp_v = 0.830\nvnear_v = 1\n"
} -returnCodes error -result {vt: cannot read 'vtn_v = nan'}

test vt-fail-7 {a figure printed twice fails} -body {
    figures "vtn_v = 0.743\nvtp_v = 0.830\nvtn_v = 0.744\nvnear_v = 1\n"
} -returnCodes error -result {vt: the run printed vtn_v twice}

test vt-fail-8 {a rounding section that cannot be found fails} -body {
    rounding [string map {"* Near-threshold supply" "* Supply"} $bench]
} -returnCodes error -result {vt: the bench has no single vnear section ahead of .endc}

test vt-fail-9 {the Tcl extraction fails on a gm peak at the end of the data} -body {
    threshold {0.0 0 0.1 1e-9 0.2 1e-8 0.3 1e-7 0.4 1e-6}
} -returnCodes error -result {vt: gm peaks at an end of the sweep}

file delete -force $scratch
cleanupTests
