#-----------------------------------------------------------------------------
# block.test: floorplan, taps, utilisation and pin access of the block
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests block-[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tcl block.tcl]

proc case {name} {
    global cases
    file join $cases $name
}

# Tap case: core x0 x1, wide x y w, tap x y w, expect x y (nm)
proc tap_case {name} {
    set handle [open [case $name]]
    set lines [split [read $handle] \n]
    close $handle
    set wides {}
    set taps {}
    set expect {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq "" || [string index [lindex $fields 0] 0] eq "#"} continue
        foreach value [lrange $fields 1 end] {
            if {![string is entier -strict $value]} {
                error "$name: cannot parse '$line'"
            }
        }
        switch -- [lindex $fields 0] {
            core   { lassign [lrange $fields 1 end] x0 x1 }
            wide   { lappend wides [lrange $fields 1 end] }
            tap    { lappend taps [lrange $fields 1 end] }
            expect { lappend expect [lrange $fields 1 end] }
            default { error "$name: cannot parse '$line'" }
        }
    }
    list [dolay::block::side_taps $wides $taps $x0 $x1 460 14000] $expect
}

# A bench in OpenROAD, with its output and status
proc openroad_run {script args} {
    global env
    set saved [array get env BLOCK_*]
    array set env $args
    set status [catch {exec openroad -exit -no_init -threads 1 $script 2>@1} output]
    array unset env BLOCK_*
    array set env $saved
    list $status $output
}

#-----------------------------------------------------------------------------
# Synthesis report and LEF size
#-----------------------------------------------------------------------------

test block-synth-1 {chip area and the black boxes of the hand report} -body {
    dolay::block::synth_area [case block_synth_hand.txt]
} -result {area 1000.000000 boxes {dlcs1_1 1 dldc4_1 2}}

test block-synth-2 {a garbled chip area fails} -body {
    dolay::block::synth_area [case block_synth_garbled.txt]
} -returnCodes error -match glob -result {*gives chip area 'many'*}

test block-synth-3 {no chip area fails} -body {
    dolay::block::synth_area [case block_synth_noarea.txt]
} -returnCodes error -match glob -result {*gives no single chip area*}

test block-synth-4 {a black box with no count fails} -body {
    dolay::block::synth_area [case block_synth_nocount.txt]
} -returnCodes error -match glob -result {*gives no single count of dlcs1_1*}

test block-synth-5 {a missing report fails} -body {
    dolay::block::synth_area [case block_synth_none.txt]
} -returnCodes error -match glob -result {block: no synthesis report *}

test block-size-1 {size of a macro} -body {
    dolay::block::lef_size [case block_size.lef] wide_1
} -result {56.58 2.72}

test block-size-2 {a garbled size fails} -body {
    dolay::block::lef_size [case block_size_garbled.lef] wide_1
} -returnCodes error -match glob -result {*line 5: 'wide' is not a number}

test block-size-3 {a macro that the LEF lacks fails} -body {
    dolay::block::lef_size [case block_size.lef] wide_2
} -returnCodes error -match glob -result {*gives no SIZE of wide_2*}

#-----------------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------------

# By hand: 1000 + 2 x 56.58 x 2.72 + 27.14 x 2.72 = 1381.616 um2, 2031.788 um2
# at 68%. The square side, 45.08 um, is 98 sites, but the widest cell takes
# 123 sites and four more, so the core is 127 sites (58.42 um) wide and
# 2031.788 / (58.42 x 2.72) = 12.79 rows, 13 rows (35.36 um) high.
test block-floorplan-1 {core of the hand report, the widest cell setting its width} -body {
    dolay::block::floorplan [expr {1000 + 2 * 56.58 * 2.72 + 27.14 * 2.72}] 56.58
} -result {die {0.00 0.00 78.66 57.12} core {10.12 10.88 68.54 46.24} sites 127 rows 13}

# By hand: 10000 / 0.68 = 14705.88 um2, side 121.27 um, 264 sites (121.44 um);
# 14705.88 / (121.44 x 2.72) = 44.52 rows, 45 rows (122.40 um).
test block-floorplan-2 {a square core where the area sets the width} -body {
    dolay::block::floorplan 10000 10
} -result {die {0.00 0.00 141.68 144.16} core {10.12 10.88 131.56 133.28} sites 264 rows 45}

test block-floorplan-3 {a cell 10 nm wider than 123 sites takes one site more} -body {
    list [dict get [dolay::block::floorplan 100 56.58] sites] \
         [dict get [dolay::block::floorplan 100 56.59] sites]
} -result {127 128}

test block-floorplan-4 {a utilisation above 1 fails} -body {
    dolay::block::floorplan 1000 56.58 1.2
} -returnCodes error -result {block: utilisation 1.2 is above 1}

test block-floorplan-5 {a negative or garbled area fails} -body {
    list [catch {dolay::block::floorplan -5 56.58} one] $one \
         [catch {dolay::block::floorplan many 56.58} two] $two
} -result {1 {block: floorplan area '-5' is not a positive number} 1 {block: floorplan area 'many' is not a positive number}}

test block-floorplan-6 {settings for ORFS} -body {
    dolay::block::floorplan_mk [dolay::block::floorplan 10000 10]
} -result {# floorplan.mk: written by make block from the synthesis report
export DIE_AREA  = 0.00 0.00 141.68 144.16
export CORE_AREA = 10.12 10.88 131.56 133.28}

#-----------------------------------------------------------------------------
# Wide cells
#-----------------------------------------------------------------------------

set rows [lmap index {0 1 2 3 4 5 6 7 8 9} {
    list [expr {10880 + $index * 2720}] [expr {$index % 2 ? "MX" : "R0"}]
}]

# By hand: rows (1 x 10) / 3 = 3 and (2 x 10) / 3 = 6. The core is 127 sites,
# so 56.58 um (123 sites) leaves 4 and starts 2 sites in, and 27.14 um
# (59 sites) leaves 68 and starts 34 sites in.
test block-pattern-1 {two wide cells in rows 3 and 6 of ten, centred} -body {
    dolay::block::pattern {{one 56580} {two 27140}} $rows 10120 68540 460
} -result {{one 11040 19040 MX} {two 25760 27200 R0}}

test block-pattern-2 {more wide cells than rows fail} -body {
    dolay::block::pattern {{one 56580} {two 56580} {three 56580}} [lrange $rows 0 1] 10120 68540 460
} -returnCodes error -result {block: 3 wide cells for 2 rows}

test block-pattern-3 {a cell wider than the core fails} -body {
    dolay::block::pattern {{one 58880}} $rows 10120 68540 460
} -returnCodes error -result {block: one is wider than the core}

#-----------------------------------------------------------------------------
# Taps beside wide cells
#-----------------------------------------------------------------------------

foreach {name file} {
    end        block_taps_end.txt
    one_site   block_taps_one_site.txt
    abut       block_taps_abut.txt
    near       block_taps_near.txt
    far        block_taps_far.txt
    other_row  block_taps_other_row.txt
    limit_l    block_taps_limit_left.txt
    limit_r    block_taps_limit_right.txt
} {
    test block-taps-$name "taps of case $file" -body {
        lassign [tap_case $file] added expect
        expr {$added eq $expect ? "same" : "added {$added}, expected {$expect}"}
    } -result same
}

test block-taps-garbled {a garbled case fails} -body {
    tap_case block_taps_garbled.txt
} -returnCodes error -match glob -result {*cannot parse 'wide 30000 5440 thirty'*}

#-----------------------------------------------------------------------------
# Utilisation
#-----------------------------------------------------------------------------

# By hand: (100 + 10) / 200 = 55%, the 50 um2 of fill left out
test block-util-1 {standard cells and taps over the core, fill left out} -body {
    dolay::block::utilisation {{CORE 100} {CORE_WELLTAP 10} {CORE_SPACER 50}} 200
} -result 55.0

test block-util-2 {no cell fails} -body {
    dolay::block::utilisation {} 200
} -returnCodes error -result {block: no placed cell}

test block-util-3 {a zero core fails} -body {
    dolay::block::utilisation {{CORE 100}} 0
} -returnCodes error -result {block: core area '0'}

test block-util-4 {a missing database fails and prints no figure} -body {
    lassign [openroad_run [file join $root benches block.tcl] \
                 BLOCK_ODB [file join $scratch none.odb]] status output
    list $status [string match "*block: no routed database*" $output] \
        [string match *utilisation_pct* $output]
} -result {1 1 0}

test block-util-5 {a garbled database fails and prints no figure} -setup {
    set garbled [file join $scratch garbled.odb]
    set handle [open $garbled w]
    puts $handle "not a database"
    close $handle
} -body {
    lassign [openroad_run [file join $root benches block.tcl] BLOCK_ODB $garbled] status output
    list $status [string match "*block: cannot read*" $output] \
        [string match *utilisation_pct* $output]
} -result {1 1 0}

test block-access-odb-1 {the block's access run fails on a missing database} -body {
    lassign [openroad_run [file join $root block access.tcl] \
                 BLOCK_ODB [file join $scratch none.odb] \
                 BLOCK_ACCESS [file join $scratch access.txt]] status output
    list $status [string match "*access: no routed database*" $output] \
        [file exists [file join $scratch access.txt]]
} -result {1 1 0}

#-----------------------------------------------------------------------------
# Route log
#-----------------------------------------------------------------------------

test block-route-1 {the last violation count and the iterations} -body {
    dolay::block::route_summary [case block_route_clean.txt]
} -result {detailed route: 0 violations after 2 iterations}

test block-route-2 {violations left at the end are reported} -body {
    dolay::block::route_summary [case block_route_left.txt]
} -result {detailed route: 3 violations after 2 iterations}

test block-route-3 {a route that did not finish fails} -body {
    dolay::block::route_summary [case block_route_cut.txt]
} -returnCodes error -match glob -result {*shows no finished detailed route}

#-----------------------------------------------------------------------------
# Pin access against the bench
#-----------------------------------------------------------------------------

test block-access-1 {the same points at another site and row} -body {
    dolay::block::compare_access [case block_access_bench.txt] [case block_access_same.txt]
} -result {{wide_1 N A 3 3} {wide_1 N X 3 3}}

test block-access-2 {a point fewer fails} -body {
    dolay::block::compare_access [case block_access_bench.txt] [case block_access_fewer.txt]
} -returnCodes error -result {access: on-grid points differ from the pins bench at wide_1 N A}

test block-access-3 {the same count at another point fails} -body {
    dolay::block::compare_access [case block_access_bench.txt] [case block_access_moved.txt]
} -returnCodes error -result {access: on-grid points differ from the pins bench at wide_1 N A}

test block-access-4 {an orientation that the bench lacks fails} -body {
    dolay::block::compare_access [case block_access_bench.txt] [case block_access_flip.txt]
} -returnCodes error -result {access: the pins bench has no A of wide_1 FS}

test block-access-5 {a garbled block report fails} -body {
    dolay::block::compare_access [case block_access_bench.txt] [case block_access_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse 'point wide_1 N X 55430 nine'*}

test block-access-6 {the table says when every pin agrees} -body {
    lindex [split [dolay::block::access_table [case block_access_bench.txt] \
                       [case block_access_same.txt]] \n] end
} -result {access: every dolay pin of the block equals the pins bench}

#-----------------------------------------------------------------------------
# Specification row
#-----------------------------------------------------------------------------

# signoff voids the block bench's figure because it reads no netlist, so the
# row's minimum is held here on the block that make block built
# (signoff/pending, dolay:spec:utilisation).
test block-spec-1 {the routed block meets the utilisation row} -body {
    set handle [open [file join $root signoff dolay.limits.toml]]
    set limits [read $handle]
    close $handle
    set row [lindex [regexp -inline {name = "utilisation"[^\[]*} $limits] 0]
    if {![regexp -line {^min = ([0-9.]+)$} $row -> least]} {
        error "dolay.limits.toml has no minimum for utilisation"
    }
    lassign [openroad_run [file join $root benches block.tcl]] status output
    if {$status || ![regexp -line {^utilisation_pct = ([0-9.]+)$} $output -> figure]} {
        error "the block bench printed no figure: $output"
    }
    list $figure [expr {$figure >= $least}]
} -match glob -result {* 1}

file delete -force $scratch
cleanupTests
