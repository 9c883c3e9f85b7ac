#-----------------------------------------------------------------------------
# build.test: dolay::build in Magic, good cells and refused ones
#-----------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set out   [file join $root build tests]
file mkdir $out

package require tcltest
namespace import ::tcltest::*
namespace eval dolay {}
source [file join $root tcl row.tcl]
source [file join $root tcl views.tcl]

# Magic in batch on one script, with extra environment variables for the run.
proc magic_run {script args} {
    global env
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)]} { set pdk_root $env(PDK_ROOT) }
    set saved [array get env DOLAY_*]
    array set env $args
    set status [catch {exec magic -dnull -noconsole \
        -rcfile $pdk_root/sky130A/libs.tech/magic/sky130A.magicrc \
        $script </dev/null 2>@1} output]
    array unset env DOLAY_*
    array set env $saved
    return [list $status $output]
}

proc magic_build {cell args} {
    global root
    magic_run [file join $root tcl batch.tcl] DOLAY_CELLS $cell {*}$args
}

proc views {dir cell} {
    lmap kind {mag gds lef} {
        set path [file join $dir $kind $cell.$kind]
        if {![file exists $path]} continue
        set path
    }
}

# Earlier views stand in the output folder, so a failed build must remove them.
proc stale {dir cell} {
    foreach kind {mag gds lef} {
        file mkdir [file join $dir $kind]
        close [open [file join $dir $kind $cell.$kind] w]
    }
}

proc lef_size {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "no SIZE in $path"
    }
    return [list $width $height]
}

#-----------------------------------------------------------------------------
# Refused builds
#-----------------------------------------------------------------------------

test build-unknown-1 {unknown cell fails and leaves no view} -setup {
    file delete -force $out/unknown
    stale $out/unknown nosuchcell
} -body {
    lassign [magic_build nosuchcell DOLAY_CELLS_DIR $cases DOLAY_OUT $out/unknown] status output
    list $status [string match {*unknown cell nosuchcell*} $output] [views $out/unknown nosuchcell]
} -result {1 1 {}}

test build-garbled-1 {garbled recipe line fails with its line number} -setup {
    file delete -force $out/garbled
    stale $out/garbled garbled_1
} -body {
    lassign [magic_build garbled_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/garbled] status output
    list $status [string match {*garbled_1.tcl line 7: invalid command name "this"*} $output] \
        [views $out/garbled garbled_1]
} -result {1 1 {}}

test build-nocdl-1 {recipe without schematic fails and leaves no view} -setup {
    file delete -force $out/nocdl
    stale $out/nocdl nocdl_1
} -body {
    lassign [magic_build nocdl_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/nocdl] status output
    list $status [string match {*cell nocdl_1 has no schematic*} $output] [views $out/nocdl nocdl_1]
} -result {1 1 {}}

test build-offgrid-1 {pin off its x track fails and leaves no view} -setup {
    file delete -force $out/offgrid
    stale $out/offgrid offgrid_1
} -body {
    lassign [magic_build offgrid_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/offgrid] status output
    list $status [string match {*offgrid_1.tcl line 7: pin A at x 0.235 um is off the x tracks*} $output] \
        [views $out/offgrid offgrid_1]
} -result {1 1 {}}

test build-kit-1 {wrong kit name fails} -setup {
    file delete -force $out/kit
} -body {
    lassign [magic_build dlcs1_1 DOLAY_OUT $out/kit DOLAY_KIT nokit] status output
    list $status [string match {*kit 'nokit' is not supported; dolay draws on sky130A*} $output] \
        [views $out/kit dlcs1_1]
} -result {1 1 {}}

#-----------------------------------------------------------------------------
# Device sizes that gencell changes
#-----------------------------------------------------------------------------

# Case, recipe line and the part of the message that follows the line
foreach {name cell line message} {
    narrow-1 narrow_1 6 {device MN1 (sky130_fd_pr__nfet_01v8): gencell changed w from 0.17 to 0.42 um (minimum 0.42 um)}
    narrow-2 narrow_2 6 {device MP1 (sky130_fd_pr__pfet_01v8_hvt): gencell changed w from 0.30 to 0.42 um (minimum 0.42 um)}
    short-1  short_1  6 {device MN1 (sky130_fd_pr__nfet_01v8): gencell changed l from 0.10 to 0.15 um (minimum 0.15 um)}
    odd-1    odd_1    6 {device MN1 (sky130_fd_pr__nfet_01v8): gencell drew w 0.43 um where 0.425 um was asked}
    twin-1   twin_1   7 {device MN1 is placed twice}
} {
    test build-$name "$cell fails on its device and leaves no view" -setup {
        file delete -force $out/$name
        stale $out/$name $cell
    } -body {
        lassign [magic_build $cell DOLAY_CELLS_DIR $cases DOLAY_OUT $out/$name] status output
        list $status [string match "*$cell.tcl line $line: $message*" $output] [views $out/$name $cell]
    } -result {1 1 {}}
}

test build-edge-1 {minimum width and length build every view with every pin} -setup {
    file delete -force $out/edge
    stale $out/edge edge_1
} -body {
    lassign [magic_build edge_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/edge] status output
    set ports [dolay::views::ports [file join $cases edge_1.cdl] edge_1]
    list $status [llength [views $out/edge edge_1]] \
        [lsort [dolay::views::check_lef edge_1 $out/edge/lef/edge_1.lef $ports]]
} -result {0 3 {A VGND VNB VPB VPWR X}}

#-----------------------------------------------------------------------------
# Ports missing from the LEF
#-----------------------------------------------------------------------------

test build-bare-1 {pin label on no li1 fails with the port named} -setup {
    file delete -force $out/bare
    stale $out/bare bare_1
} -body {
    lassign [magic_build bare_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/bare] status output
    list $status [regexp -line {build of bare_1 failed: LEF bare_1\.lef has no PIN for schematic port A$} \
                      $output] [views $out/bare bare_1]
} -result {1 1 {}}

proc lef_file {path macro pins} {
    set handle [open $path w]
    puts $handle "VERSION 5.7 ;\nMACRO $macro\n  CLASS CORE ;"
    foreach pin $pins {
        puts $handle "  PIN $pin\n    DIRECTION INOUT ;\n  END $pin"
    }
    puts $handle "END $macro\nEND LIBRARY"
    close $handle
}

set ports {A input VGND inout VNB inout VPB inout VPWR inout X output}
file mkdir $out/lef

test build-lef-1 {LEF holding every port passes} -setup {
    lef_file $out/lef/full.lef full {A VGND VNB VPB VPWR X}
} -body {
    dolay::views::check_lef full $out/lef/full.lef $ports
} -result {A VGND VNB VPB VPWR X}

test build-lef-2 {LEF without a supply port fails with the port named} -setup {
    lef_file $out/lef/nobody.lef nobody {A VGND VPB VPWR X}
} -body {
    dolay::views::check_lef nobody $out/lef/nobody.lef $ports
} -returnCodes error -result {LEF nobody.lef has no PIN for schematic port VNB}

test build-lef-3 {LEF without two ports names both} -setup {
    lef_file $out/lef/two.lef two {VGND VNB VPB VPWR}
} -body {
    dolay::views::check_lef two $out/lef/two.lef $ports
} -returnCodes error -result {LEF two.lef has no PIN for schematic ports A, X}

test build-lef-4 {LEF pin that is no port of the schematic fails} -setup {
    lef_file $out/lef/extra.lef extra {A B VGND VNB VPB VPWR X}
} -body {
    dolay::views::check_lef extra $out/lef/extra.lef $ports
} -returnCodes error -result {LEF extra.lef has PIN B, which is no port of the schematic}

test build-lef-5 {LEF of another macro fails} -setup {
    lef_file $out/lef/other.lef someone {A VGND VNB VPB VPWR X}
} -body {
    dolay::views::check_lef other $out/lef/other.lef $ports
} -returnCodes error -result {LEF other.lef holds MACRO someone where other belongs}

test build-lef-6 {LEF that was not written fails} -setup {
    file delete -force $out/lef/absent.lef
} -body {
    dolay::views::check_lef absent $out/lef/absent.lef $ports
} -returnCodes error -match glob -result {LEF */absent.lef was not written}

#-----------------------------------------------------------------------------
# Well ties
#-----------------------------------------------------------------------------

# Left edges of the tie columns of a built cell, from the ntap contacts of
# its .mag
proc mag_ties {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path is not drawn on the 5 nm grid"
    }
    foreach {layer from to bottom top} $dolay::row::tie_shapes {
        if {$layer eq "nsubdiffcont"} { set inset [dolay::row::um $from] }
    }
    set columns {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set inside [expr {$layer eq "nsubdiffcont"}]
        } elseif {$inside && [regexp {^rect (-?\d+) } $line -> x]} {
            lappend columns [expr {($x - $inset) / 200.0}]
        }
    }
    return [lsort -real -unique $columns]
}

test build-tied-1 {inverters between four ties build every view with every pin} -setup {
    file delete -force $out/tied
    stale $out/tied tied_1
} -body {
    lassign [magic_build tied_1 DOLAY_CELLS_DIR $cases DOLAY_OUT $out/tied] status output
    set ports [dolay::views::ports [file join $cases tied_1.cdl] tied_1]
    list $status [llength [views $out/tied tied_1]] \
        [lsort [dolay::views::check_lef tied_1 $out/tied/lef/tied_1.lef $ports]] \
        [mag_ties $out/tied/mag/tied_1.mag] [lef_size $out/tied/lef/tied_1.lef]
} -result {0 3 {A VGND VPWR X} {0.0 9.66 19.32 29.44} {29.900 2.720}}

# Case, and the part of the message that follows "failed: "
foreach {name cell message} {
    tiegap-1     tiegap_1     {ties at x 0.0 and 14.26 um are 14.26 um apart centre to centre, over the 14.0 um pitch}
    tieclose-1   tieclose_1   {device diffusion (ndiff) at x 2.17 to 2.175 um comes within 0.13 um of the tie column at x 2.30 um}
    tietwin-1    tietwin_1    {tietwin_1.tcl line 7: tie at x 2.30 um overlaps the tie at x 2.3 um}
    tiegarbled-1 tiegarbled_1 {tiegarbled_1.tcl line 6: tie has '2.3O' where a number in um belongs}
    wide-1       wide_1       {dolay: tapless cell of 27.60 um exceeds the 27.14 um tap gap budget}
    tiedwells-1  tiedwells_1  {a cell with its own ties has the supply ports VGND, VPWR, and its schematic has VGND, VNB, VPB, VPWR}
    nowells-1    nowells_1    {a cell without ties has the supply ports VGND, VNB, VPB, VPWR, and its schematic has VGND, VPWR}
} {
    test build-$name "$cell fails on its ties or width and leaves no view" -setup {
        file delete -force $out/$name
        stale $out/$name $cell
    } -body {
        lassign [magic_build $cell DOLAY_CELLS_DIR $cases DOLAY_OUT $out/$name] status output
        list $status [string match "*build of $cell failed: $message*" $output] [views $out/$name $cell]
    } -result {1 1 {}}
}

#-----------------------------------------------------------------------------
# Drawn cells
#-----------------------------------------------------------------------------

foreach recipe [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $recipe]]

    test build-$cell-1 "$cell builds every view" -setup {
        file delete -force $out/cells
    } -body {
        lassign [magic_build $cell DOLAY_OUT $out/cells] status output
        list $status [llength [views $out/cells $cell]]
    } -result {0 3}

    test build-$cell-2 "$cell fits the row, and the tap gap or its own ties" -body {
        lassign [lef_size [file join $out cells lef $cell.lef]] width height
        set ties [mag_ties [file join $out cells mag $cell.mag]]
        dolay::row::check_ties $width $ties
        list [dolay::row::check_width $width [expr {![llength $ties]}]] $height
    } -match glob -result {* 2.720}
}

# dldc4_1 is twice the tap gap budget wide and keeps to it by its own ties:
# the widest cell its last tie still reaches passes, one site more fails
test build-dldc4_1-3 {dldc4_1 against the budget, its ties and one site past their reach} -body {
    lassign [lef_size [file join $out cells lef dldc4_1.lef]] width
    set ties [mag_ties [file join $out cells mag dldc4_1.mag]]
    set reach [expr {[lindex $ties end] + 0.23 + $dolay::row::tie_reach}]
    set widest [expr {floor([dolay::row::um $reach] / 92.0) * 0.46}]
    list [catch {dolay::row::check_width $width 1}] \
         [catch {dolay::row::check_ties $width $ties}] \
         [catch {dolay::row::check_ties $widest $ties}] \
         [catch {dolay::row::check_ties [expr {$widest + 0.46}] $ties} message] $message
} -match glob -result {1 0 0 1 {last tie at x * over the 7.0 um reach}}

test build-twice-1 {successive builds in one session share no recipe state} -setup {
    file delete -force $out/twice
} -body {
    lassign [magic_run [file join $cases twice.tcl] DOLAY_ROOT $root DOLAY_OUT $out/twice] \
        status output
    set first  [open $out/twice/first/lef/dlcs1_1.lef]
    set second [open $out/twice/second/lef/dlcs1_1.lef]
    set same [expr {[read $first] eq [read $second]}]
    close $first
    close $second
    list $status [string match {*still set*} $output] $same
} -result {0 0 1}

cleanupTests
