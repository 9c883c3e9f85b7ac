#-----------------------------------------------------------------------------
# row.test: row template edges, width budget and tie columns
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
namespace eval dolay {}
source [file join [file dirname [file normalize [info script]]] .. tcl row.tcl]

test row-edges-1 {template edges equal the row table} -body {
    set result {}
    foreach {layer box} [dolay::row::edges 2.76] {
        lappend result $layer [lmap value $box {format %.3f $value}]
    }
    set result
} -result {boundary {0.000 0.000 2.760 2.720} areaid_sc {0.000 0.000 2.760 2.720}\
 met1_vgnd {0.000 -0.240 2.760 0.240} met1_vpwr {0.000 2.480 2.760 2.960}\
 li1_vgnd {0.000 -0.085 2.760 0.085} li1_vpwr {0.000 2.635 2.760 2.805}\
 nwell {-0.190 1.305 2.950 2.910} psdm {0.000 1.355 2.760 2.910}\
 nsdm {0.000 -0.190 2.760 1.015} hvtp {0.000 1.250 2.760 2.720}}

test row-sites-1 {width on the site grid} -body {
    dolay::row::sites 16.56
} -result 36

test row-sites-2 {width off the site grid fails} -body {
    dolay::row::sites 16.60
} -returnCodes error -match glob -result {*not a multiple of the 0.46 um site*}

test row-sites-3 {width one grid step past a site fails} -body {
    dolay::row::sites 0.465
} -returnCodes error -match glob -result {*not a multiple*}

test row-sites-4 {garbled width fails} -body {
    dolay::row::sites 1.2x
} -returnCodes error -match glob -result {*not a positive number*}

test row-sites-5 {negative width fails} -body {
    dolay::row::sites -0.46
} -returnCodes error -match glob -result {*not a positive number*}

test row-budget-1 {tapless cell of 59 sites fits between taps} -body {
    dolay::row::check_width 27.14
} -result 59

test row-budget-2 {tapless cell one site wider fails} -body {
    dolay::row::check_width 27.60
} -returnCodes error -match glob -result {*exceeds the 27.14 um tap gap budget*}

test row-budget-3 {cell with its own ties may be wider} -body {
    dolay::row::check_width 27.60 0
} -result 60

#-----------------------------------------------------------------------------
# Tie columns
#-----------------------------------------------------------------------------

# Implant boxes of the template, to three decimals
proc implants {width ties} {
    set result {}
    foreach {layer box} [dolay::row::edges $width $ties] {
        if {$layer ni {psdm nsdm hvtp}} continue
        lappend result $layer [lmap value $box {format %.3f $value}]
    }
    return $result
}

test row-pieces-1 {implant bands come in pieces around unequal ties} -body {
    implants 9.66 {5.52 0.92}
} -result {psdm {0.000 1.355 0.920 2.910} psdm {1.380 1.355 5.520 2.910}\
 psdm {5.980 1.355 9.660 2.910} psdm {0.920 0.190 1.380 0.975} psdm {0.920 2.530 1.380 2.910}\
 psdm {5.520 0.190 5.980 0.975} psdm {5.520 2.530 5.980 2.910}\
 nsdm {0.000 -0.190 0.920 1.015} nsdm {1.380 -0.190 5.520 1.015} nsdm {5.980 -0.190 9.660 1.015}\
 nsdm {0.920 -0.190 1.380 0.190} nsdm {0.920 1.395 1.380 2.530}\
 nsdm {5.520 -0.190 5.980 0.190} nsdm {5.520 1.395 5.980 2.530}\
 hvtp {0.000 1.250 9.660 2.720}}

test row-pieces-2 {pieces do not depend on the order of the ties} -body {
    expr {[implants 9.66 {5.52 0.92}] eq [implants 9.66 {0.92 5.52}]}
} -result 1

test row-pieces-3 {ties at both edges leave one inner piece and the other bands whole} -body {
    set bare {}
    foreach {layer box} [dolay::row::edges 2.76] {
        if {$layer ni {psdm nsdm}} { lappend bare $layer $box }
    }
    set tied {}
    foreach {layer box} [dolay::row::edges 2.76 {0 2.30}] {
        if {$layer ni {psdm nsdm}} { lappend tied $layer $box }
    }
    list [expr {$bare eq $tied}] [lrange [implants 2.76 {0 2.30}] 0 1]
} -result {1 {psdm {0.460 1.355 2.300 2.910}}}

test row-pieces-4 {adjacent ties leave no piece between them} -body {
    lmap {layer box} [implants 2.76 {0.92 1.38}] {
        if {$layer ne "psdm" || [lindex $box 1] ne "1.355"} continue
        set box
    }
} -result {{0.000 1.355 0.920 2.910} {1.840 1.355 2.760 2.910}}

test row-keepout-1 {keep-out span is the column widened by the clearance} -body {
    dolay::row::keepout 9.66
} -result {9.53 10.25}

# 14 um is not a multiple of the 0.46 um site, so 30 sites (13.80 um) is the
# widest legal gap and 31 sites (14.26 um) the first that fails.
test row-ties-gap-1 {ties 13.80 um apart pass} -body {
    dolay::row::check_ties 27.14 {20.24 6.44}
} -result {6.44 20.24}

test row-ties-gap-2 {ties one site further apart fail} -body {
    dolay::row::check_ties 27.60 {6.44 20.70}
} -returnCodes error -result {ties at x 6.44 and 20.7 um are 14.26 um apart centre to centre, over the 14.0 um pitch}

# The centre nearest 7 um on the grid is 6.67 um from the edge
test row-ties-reach-1 {tie centres 6.67 um from both edges pass} -body {
    dolay::row::check_ties 13.34 {6.44}
} -result 6.44

test row-ties-reach-2 {first tie one site further from the left edge fails} -body {
    dolay::row::check_ties 13.34 {6.90}
} -returnCodes error -result {first tie at x 6.9 um has its centre 7.13 um from the left edge, over the 7.0 um reach}

test row-ties-reach-3 {last tie one site further from the right edge fails} -body {
    dolay::row::check_ties 13.34 {5.98}
} -returnCodes error -result {last tie at x 5.98 um has its centre 7.13 um from the right edge, over the 7.0 um reach}

test row-ties-edge-1 {ties in the first and last site pass} -body {
    dolay::row::check_ties 13.34 {12.88 0}
} -result {0.0 12.88}

test row-ties-edge-2 {tie past the right edge fails} -body {
    dolay::row::check_ties 13.34 {6.44 13.34}
} -returnCodes error -result {tie at x 13.34 um runs past the right edge of the 13.34 um cell}

test row-ties-edge-3 {tie left of the cell fails} -body {
    dolay::row::check_ties 13.34 {-0.46 6.44}
} -returnCodes error -result {tie at x -0.46 um lies left of the cell}

test row-ties-grid-1 {tie off the site grid fails} -body {
    dolay::row::check_ties 13.34 {6.50}
} -returnCodes error -result {tie at x 6.50 um is off the 0.46 um site grid}

test row-ties-grid-2 {tie one grid step off a site fails} -body {
    dolay::row::check_ties 13.34 {6.445}
} -returnCodes error -result {tie at x 6.445 um is off the 0.46 um site grid}

test row-ties-overlap-1 {tie placed twice fails} -body {
    dolay::row::check_ties 13.34 {6.44 0 6.440}
} -returnCodes error -result {tie at x 6.440 um overlaps the tie at x 6.44 um}

test row-ties-garbled-1 {garbled tie fails} -body {
    dolay::row::check_ties 13.34 {6.4x}
} -returnCodes error -result {tie has '6.4x' where a number in um belongs}

test row-ties-none-1 {cell without ties has none to check} -body {
    dolay::row::check_ties 27.14 {}
} -result {}

#-----------------------------------------------------------------------------
# Supply ports
#-----------------------------------------------------------------------------

test row-supplies-1 {tapless cell keeps its well ports} -body {
    dolay::row::check_supplies {A VGND VNB VPB VPWR X} {}
} -result {}

test row-supplies-2 {tied cell has the rails alone} -body {
    dolay::row::check_supplies {A VGND VPWR X} {0.0 9.66}
} -result {}

test row-supplies-3 {tied cell with well ports fails} -body {
    dolay::row::check_supplies {A VGND VNB VPB VPWR X} {0.0}
} -returnCodes error -match glob -result {*with its own ties*VGND, VPWR*VGND, VNB, VPB, VPWR}

test row-supplies-4 {tapless cell without well ports fails} -body {
    dolay::row::check_supplies {A VGND VPWR X} {}
} -returnCodes error -match glob -result {*without ties*VGND, VNB, VPB, VPWR*VGND, VPWR}

test row-supplies-5 {tapless cell with one well port fails} -body {
    dolay::row::check_supplies {A VGND VPB VPWR X} {}
} -returnCodes error -match glob -result {*without ties*schematic has VGND, VPB, VPWR}

cleanupTests
