#-----------------------------------------------------------------------------
# pins.test: access report reader, LEF count and the pins bench
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests pins-[pid]]
file delete -force $scratch
file mkdir $scratch
namespace eval dolay {}
source [file join $root tcl pins.tcl]

# The reader in a tclsh of its own, as the bench calls it
proc finish {report} {
    global root
    set script [join [list \
        "namespace eval dolay {}" \
        [list source [file join $root tcl pins.tcl]] \
        "if {\[catch {dolay::pins::finish [list $report]} message\]} {" \
        "    puts stderr \$message" \
        "    exit 1" \
        "}"] \n]
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output]
    list $status [exited $output]
}

# exec adds its own line when a program exits non-zero
proc exited {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

# A project folder holding the bench, its Tcl, the given LEFs and one recipe
# placeholder for each drawn cell.
proc project {name lefs cells} {
    global root scratch
    set folder [file join $scratch $name]
    foreach sub {benches tcl lef cells} {
        file mkdir [file join $folder $sub]
    }
    file copy [file join $root benches pins.tcl] [file join $folder benches]
    file copy [file join $root tcl pins.tcl] [file join $folder tcl]
    file copy [file join $root tcl access.tcl] [file join $folder tcl]
    foreach lef $lefs {
        file copy $lef [file join $folder lef]
    }
    foreach cell $cells {
        set handle [open [file join $folder cells $cell.tcl] w]
        puts $handle "# $cell"
        close $handle
    }
    return $folder
}

# The bench in OpenROAD with its run folder under the scratch folder.
proc bench {folder run args} {
    global env scratch
    set settings [list SIGNOFF_DIR [file join $scratch $run] {*}$args]
    set saved [array get env]
    array set env $settings
    set status [catch {exec openroad -exit -no_init -threads 1 \
        [file join $folder benches pins.tcl] </dev/null 2>@1} output]
    foreach {name value} $settings {
        unset env($name)
    }
    array set env $saved
    list $status [exited $output] [file join $scratch $run access.txt]
}

proc count_lef {file cell pin} {
    dolay::pins::grid_points [dolay::pins::read_lef $file] $cell $pin
}

# Case cells for OpenROAD, less the one that pin_access refuses
set case_cells {}
foreach lef [lsort [glob -directory $cases pins_*.lef]] {
    set cell [file rootname [file tail $lef]]
    if {$cell ne "pins_met1_x25"} {
        lappend case_cells $cell
    }
}

# OpenROAD runs on the drawn cells and on the cases
set drawn [bench $root real]
set cased [bench [project cased [lmap cell $case_cells {
    file join $cases $cell.lef
}] $case_cells] cased]

#-----------------------------------------------------------------------------
# Access report
#-----------------------------------------------------------------------------

test pins-fewest-1 {2 then 3 on-grid points give 2} -body {
    finish [file join $cases pins_fewest_2_3.txt]
} -match glob -result {0 {*case_1     N      P1            2        3
case_1     N      P2            3        3
min_access_points = 2}}

test pins-fewest-2 {3 then 2 on-grid points give 2} -body {
    finish [file join $cases pins_fewest_3_2.txt]
} -match glob -result {0 {*case_1     N      P1            3        3
case_1     N      P2            2        3
min_access_points = 2}}

test pins-report-1 {a line cut short fails and prints no figure} -body {
    lassign [finish [file join $cases pins_cut.txt]] status output
    list $status [string match *min_access_points* $output] $output
} -match glob -result {1 0 {pins: */pins_cut.txt line 8: cannot parse 'point case_1 N P1 230'}}

test pins-report-2 {a pin without access data fails and prints no figure} -body {
    lassign [finish [file join $cases pins_nodata.txt]] status output
    list $status [string match *min_access_points* $output] $output
} -result {1 0 {pins: no access data for pin P2 of case_1 N}}

test pins-report-3 {an unknown record fails} -body {
    set file [file join $scratch via.txt]
    set handle [open $file w]
    puts $handle "dbu 1000\nvia case_1 N P1 L1M1_PR"
    close $handle
    dolay::pins::read_report $file
} -returnCodes error -match glob -result {pins: */via.txt line 2: cannot parse 'via case_1 N P1 L1M1_PR'}

#-----------------------------------------------------------------------------
# LEF count
#-----------------------------------------------------------------------------

test pins-strip-1 {strip covering three met1 tracks} -body {
    count_lef [file join $cases pins_three.lef] pins_three P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-strip-2 {strip covering two met1 tracks} -body {
    count_lef [file join $cases pins_two.lef] pins_two P
} -result {{1150 1190} {1150 1530}}

test pins-strip-3 {via pad overhanging the strip by 0.03 um still counts} -body {
    count_lef [file join $cases pins_overhang.lef] pins_overhang P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-li1-1 {overhanging pad 0.155 um from other li1 does not count} -body {
    count_lef [file join $cases pins_li1_near.lef] pins_li1_near P
} -result {{1150 1530} {1150 1870}}

test pins-met1-1 {met1 edge 0.25 um away in y blocks the point} -body {
    count_lef [file join $cases pins_met1_y25.lef] pins_met1_y25 P
} -result {{1150 1190} {1150 1530}}

test pins-met1-2 {met1 edge 0.26 um away in y does not block} -body {
    count_lef [file join $cases pins_met1_y26.lef] pins_met1_y26 P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-met1-3 {met1 edge 0.28 um away in x blocks every point} -body {
    count_lef [file join $cases pins_met1_x28.lef] pins_met1_x28 P
} -result {}

test pins-met1-4 {met1 edge 0.29 um away in x does not block} -body {
    count_lef [file join $cases pins_met1_x29.lef] pins_met1_x29 P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-met1-5 {met1 edge 0.25 um away in x blocks both via turns} -body {
    count_lef [file join $cases pins_met1_x25.lef] pins_met1_x25 P
} -result {}

test pins-met1-6 {met1 edge 0.26 um away in x leaves the turned via} -body {
    count_lef [file join $cases pins_met1_x26.lef] pins_met1_x26 P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-met1-7 {met1 0.28 um away in x and 0.26 um above blocks both turns at 1.87} -body {
    count_lef [file join $cases pins_met1_xy.lef] pins_met1_xy P
} -result {{1150 1190} {1150 1530}}

test pins-met1-8 {met1 corner 0.141 um from the via pad does not block} -body {
    count_lef [file join $cases pins_met1_corner.lef] pins_met1_corner P
} -result {{1150 1190} {1150 1530} {1150 1870}}

test pins-lef-1 {polygon pins are refused} -body {
    set file [file join $scratch polygon.lef]
    set handle [open $file w]
    puts $handle "MACRO poly_1\n  PIN P\n    PORT\n      LAYER li1 ;\n        POLYGON 0 0 1 0 1 1 ;"
    close $handle
    dolay::pins::read_lef $file
} -returnCodes error -match glob -result {pins: */polygon.lef line 5: polygons are not read}

#-----------------------------------------------------------------------------
# Pin columns
#-----------------------------------------------------------------------------

proc column {name} {
    global cases
    dolay::pins::column_clear [file join $cases $name.lef]
}

test pins-column-1 {met1 0.29 um left of the track is clear} -body {
    column column_left_290
} -result {}

test pins-column-2 {met1 0.29 um right of the track is clear} -body {
    column column_right_290
} -result {}

test pins-column-3 {met1 0.285 um right of the track is clear} -body {
    column column_right_285
} -result {}

test pins-column-4 {met1 0.28 um right of the track is listed} -body {
    column column_right_280
} -result {{column_right_280 P 1.15 {1.43 0.6 1.72 2.4}}}

test pins-column-5 {a missing LEF fails} -body {
    dolay::pins::column_clear [file join $scratch absent.lef]
} -returnCodes error -match glob -result {pins: no LEF */absent.lef}

test pins-column-6 {a rectangle cut short fails} -body {
    column column_garbled
} -returnCodes error -match glob -result {pins: */column_garbled.lef line 11: cannot parse 'RECT 1.065 1.105 1.235 ;'}

test pins-column-7 {a file without a macro fails} -body {
    set file [file join $scratch empty.lef]
    set handle [open $file w]
    puts $handle "VERSION 5.7 ;\nEND LIBRARY"
    close $handle
    dolay::pins::column_clear $file
} -returnCodes error -match glob -result {pins: */empty.lef holds no macro}

test pins-column-8 {no cell met1 reaches a pin column of dldc4_1} -body {
    dolay::pins::column_clear [file join $root lef dldc4_1.lef]
} -result {}

test pins-column-9 {no cell met1 reaches a pin column of dlcs1_1} -body {
    dolay::pins::column_clear [file join $root lef dlcs1_1.lef]
} -result {}

#-----------------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------------

test pins-bench-1 {the drawn cells give a figure} -body {
    lassign $drawn status output
    list $status [regexp -line {^min_access_points = \d+$} $output]
} -result {0 1}

test pins-bench-2 {a drawn cell without a LEF fails and prints no figure} -body {
    set folder [project nolef [list [file join $root lef dlcs1_1.lef]] {dlcs1_1 nolef_1}]
    lassign [bench $folder nolef] status output
    list $status [string match *min_access_points* $output] [lindex [split $output \n] end]
} -result {1 0 {pins: drawn cell nolef_1 has no LEF lef/nolef_1.lef}}

test pins-bench-3 {a missing technology LEF fails and prints no figure} -body {
    lassign [bench $root notech FLOW_HOME [file join $scratch noflow]] status output
    list $status [string match *min_access_points* $output] [lindex [split $output \n] end]
} -match glob -result {1 0 {pins: the sky130hd platform has no lef/sky130_fd_sc_hd.tlef under */noflow/platforms/sky130hd}}

test pins-bench-4 {a pin without any access point fails pin_access and prints no figure} -body {
    set folder [project blocked [list [file join $cases pins_met1_x25.lef]] pins_met1_x25]
    lassign [bench $folder blocked] status output
    list $status [string match *min_access_points* $output] \
        [lrange [split $output \n] end-2 end]
} -result {1 0 {{pins: pin_access failed} {[ERROR DRT-0073] No access point for pins_met1_x25_n/P (pins_met1_x25).} {[ERROR DRT-0073] No access point for pins_met1_x25_fs/P (pins_met1_x25).}}}

#-----------------------------------------------------------------------------
# OpenROAD against the LEF count
#-----------------------------------------------------------------------------

# On-grid points of every signal pin in N and FS, from the report and the LEF.
proc both {report lefs} {
    set report [dolay::pins::read_report $report]
    set result {}
    foreach lef $lefs {
        set macros [dolay::pins::read_lef $lef]
        foreach cell [dict keys $macros] {
            foreach pin [dolay::pins::signal_pins $macros $cell] {
                foreach orient {N FS} {
                    lappend result [list $cell $orient $pin \
                        [dolay::pins::hits $report $cell $orient $pin] \
                        [dolay::pins::grid_points $macros $cell $pin]]
                }
            }
        }
    }
    return $result
}

proc unequal {rows} {
    lmap row $rows {
        if {[lindex $row 3] eq [lindex $row 4]} continue
        set row
    }
}

test pins-compare-1 {pin A of dlcs1_1 in N, OpenROAD against the LEF} -body {
    set report [dolay::pins::read_report [lindex $drawn 2]]
    set macros [dolay::pins::read_lef [file join $root lef dlcs1_1.lef]]
    set router [dolay::pins::hits $report dlcs1_1 N A]
    set lef    [dolay::pins::grid_points $macros dlcs1_1 A]
    list [expr {$router eq $lef}] [llength $router] [llength $lef]
} -match glob -result {1 * *}

test pins-compare-2 {every pin of every drawn cell, N and FS} -body {
    unequal [both [lindex $drawn 2] [lmap recipe [glob -directory [file join $root cells] *.tcl] {
        file join $root lef [file rootname [file tail $recipe]].lef
    }]]
} -result {}

test pins-compare-3 {every case LEF that pin_access accepts, N and FS} -body {
    unequal [both [lindex $cased 2] [lmap cell $case_cells {
        file join $cases $cell.lef
    }]]
} -result {}

#-----------------------------------------------------------------------------
# Specification row
#-----------------------------------------------------------------------------

# signoff voids this bench's figure because it reads no netlist, so the row's
# minimum is held here (signoff/pending, dolay:spec:pin_access).
test pins-spec-1 {the drawn cells meet the pin_access row} -body {
    set handle [open [file join $root signoff dolay.limits.toml]]
    set limits [read $handle]
    close $handle
    set row [lindex [regexp -inline {name = "pin_access"[^\[]*} $limits] 0]
    if {![regexp -line {^min = (\d+)$} $row -> least]} {
        error "dolay.limits.toml has no minimum for pin_access"
    }
    if {![regexp -line {^min_access_points = (\d+)$} [lindex $drawn 1] -> figure]} {
        error "the bench printed no figure"
    }
    list $figure [expr {$figure >= $least}]
} -match glob -result {* 1}

file delete -force $scratch
cleanupTests
