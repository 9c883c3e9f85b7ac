#-----------------------------------------------------------------------------
# row.tcl: unithd row template shared by every dolay cell
#-----------------------------------------------------------------------------

namespace eval dolay::row {
    variable height      2.72
    variable site        0.46
    variable tapless_max 27.14

    # Ties: centre to centre, and either cell edge to the nearest tie centre
    variable tie_pitch   14.0
    variable tie_reach   7.0

    # Device diffusion to the edge of a tie column. Beside each diffusion
    # row the column carries the opposite implant, which n/psd.7 keeps 0.13 um
    # off. Neither DRC deck checks that rule, so the build does (check_clear).
    variable tie_clear   0.13

    # Layer      x from    x to      y from   y to     in a tie column
    variable bands {
        boundary   0        W         0        2.72     keep
        areaid_sc  0        W         0        2.72     keep
        met1_vgnd  0        W        -0.24     0.24     keep
        met1_vpwr  0        W         2.48     2.96     keep
        li1_vgnd   0        W        -0.085    0.085    keep
        li1_vpwr   0        W         2.635    2.805    keep
        nwell     -0.19     W+0.19    1.305    2.91     keep
        psdm       0        W         1.355    2.91     cut
        nsdm       0        W        -0.19     1.015    cut
        hvtp       0        W         1.25     2.72     keep
    }

    # Tie column, x from its left edge. Its implants keep the row's own in
    # the 0.19 um strips along the top and bottom edges, which the flipped
    # row beyond shares, and stand 0.38 um off the band of their own kind.
    # Each tap ends 0.13 um short of the opposite implant (n/psd.7).
    # hvtp runs on over the ntap, as in the kit's tap cells, because a cut
    # meets the cut of a tie one site over in the next row corner to corner.
    # Layer          x from   x to     y from   y to
    variable tie_shapes {
        nsdm          0        0.46    -0.19     0.19
        psdm          0        0.46     0.19     0.975
        nsdm          0        0.46     1.395    2.53
        psdm          0        0.46     2.53     2.91
        nsubdiff      0.145    0.315    1.52     2.40
        locali        0.145    0.315    1.56     2.72
        nsubdiffcont  0.145    0.315    1.64     1.81
        nsubdiffcont  0.145    0.315    2.11     2.28
        psubdiff      0.145    0.315    0.32     0.85
        locali        0.145    0.315    0        0.75
        psubdiffcont  0.145    0.315    0.50     0.67
    }
}

#-----------------------------------------------------------------------------
# Geometry
#-----------------------------------------------------------------------------

proc dolay::row::um {value} {
    return [expr {round($value * 200.0)}]
}

# Band boxes of the template as layer box pairs. A band that a tie column
# cuts comes in pieces left to right, followed by the implant of each column.
proc dolay::row::edges {width {ties {}}} {
    variable bands
    variable site
    variable tie_shapes
    set columns [lsort -integer [lmap x $ties {um $x}]]
    set result {}
    foreach {layer x1 x2 y1 y2 column} $bands {
        set x1 [expr [string map [list W $width] $x1]]
        set x2 [expr [string map [list W $width] $x2]]
        if {$column eq "keep" || ![llength $columns]} {
            lappend result $layer [list $x1 $y1 $x2 $y2]
            continue
        }

        # pieces between the columns
        set from [um $x1]
        foreach left [concat $columns [list [um $x2]]] {
            if {$left > $from} {
                lappend result $layer [list [expr {$from / 200.0}] $y1 [expr {$left / 200.0}] $y2]
            }
            set from [expr {max($from, $left + [um $site])}]
        }

        # implant of each column
        foreach left $columns {
            foreach {kind from to bottom top} $tie_shapes {
                if {$kind ne $layer} continue
                lappend result $layer [list [expr {($left + [um $from]) / 200.0}] $bottom \
                                            [expr {($left + [um $to]) / 200.0}] $top]
            }
        }
    }
    return $result
}

# Widths are checked in 5 nm grid units, so 0.46 * n never trips on rounding.
proc dolay::row::sites {width} {
    variable site
    if {![string is double -strict $width] || $width <= 0} {
        error "dolay: cell width '$width' is not a positive number"
    }
    set grid [um $width]
    set pitch [um $site]
    if {$grid % $pitch != 0 || abs($grid / 200.0 - $width) > 1e-9} {
        error "dolay: cell width $width um is not a multiple of the $site um site"
    }
    return [expr {$grid / $pitch}]
}

proc dolay::row::check_width {width {tapless 1}} {
    variable tapless_max
    set count [sites $width]
    if {$tapless && [um $width] > [um $tapless_max]} {
        error "dolay: tapless cell of $width um exceeds the $tapless_max um tap gap budget"
    }
    return $count
}

#-----------------------------------------------------------------------------
# Tie columns
#-----------------------------------------------------------------------------

# Left edges of tie columns in grid units, sorted, each on the site grid and
# none overlapping another
proc dolay::row::columns {ties} {
    variable site
    set pitch [um $site]
    set result {}
    foreach x $ties {
        if {![string is double -strict $x]} {
            error "tie has '$x' where a number in um belongs"
        }
        set left [um $x]
        if {abs($left / 200.0 - $x) > 1e-9 || $left % $pitch != 0} {
            error "tie at x $x um is off the $site um site grid"
        }
        if {$left < 0} {
            error "tie at x $x um lies left of the cell"
        }
        foreach other $result {
            if {abs($left - $other) < $pitch} {
                error "tie at x $x um overlaps the tie at x [expr {$other / 200.0}] um"
            }
        }
        lappend result $left
    }
    return [lsort -integer $result]
}

# Span of x that device diffusion must keep out of around the tie at x
proc dolay::row::keepout {x} {
    variable site
    variable tie_clear
    set left [lindex [columns [list $x]] 0]
    return [list [expr {($left - [um $tie_clear]) / 200.0}] \
                 [expr {($left + [um $site] + [um $tie_clear]) / 200.0}]]
}

# Ties of a cell against its width: every column inside the cell, no more
# than tie_pitch between centres and no more than tie_reach from either edge
# to the nearest centre. Returns the left edges in um, sorted.
proc dolay::row::check_ties {width ties} {
    variable site
    variable tie_pitch
    variable tie_reach
    sites $width
    set columns [columns $ties]
    if {![llength $columns]} {
        return {}
    }
    set right [um $width]
    set pitch [um $site]
    set half [expr {$pitch / 2}]

    foreach left $columns {
        if {$left + $pitch > $right} {
            error "tie at x [expr {$left / 200.0}] um runs past the right edge of the $width um cell"
        }
    }

    set first [expr {[lindex $columns 0] + $half}]
    if {$first > [um $tie_reach]} {
        error "first tie at x [expr {[lindex $columns 0] / 200.0}] um has its centre\
               [expr {$first / 200.0}] um from the left edge, over the $tie_reach um reach"
    }
    set last [expr {$right - [lindex $columns end] - $half}]
    if {$last > [um $tie_reach]} {
        error "last tie at x [expr {[lindex $columns end] / 200.0}] um has its centre\
               [expr {$last / 200.0}] um from the right edge, over the $tie_reach um reach"
    }
    foreach left [lrange $columns 0 end-1] next [lrange $columns 1 end] {
        if {$next - $left > [um $tie_pitch]} {
            error "ties at x [expr {$left / 200.0}] and [expr {$next / 200.0}] um are\
                   [expr {($next - $left) / 200.0}] um apart centre to centre, over the\
                   $tie_pitch um pitch"
        }
    }
    return [lmap left $columns {expr {$left / 200.0}}]
}

#-----------------------------------------------------------------------------
# Drawing (Magic)
#-----------------------------------------------------------------------------

proc dolay::row::draw {width {ties {}}} {
    variable height
    set shapes {}
    foreach {layer box} [edges $width $ties] {
        dict lappend shapes $layer $box
    }
    foreach layer {nwell met1_vgnd met1_vpwr li1_vgnd li1_vpwr} {
        set edge($layer) [lindex [dict get $shapes $layer] 0]
    }
    set w [um $width]
    set h [um $height]

    # gencell wells give way to the row's band
    box values [um -1] [um -1] [expr {$w + [um 1]}] [um 4]
    erase nwell
    dolay::wire::rect nwell     {*}$edge(nwell)
    dolay::wire::rect metal1    {*}$edge(met1_vgnd)
    dolay::wire::rect metal1    {*}$edge(met1_vpwr)
    dolay::wire::rect locali    {*}$edge(li1_vgnd)
    dolay::wire::rect locali    {*}$edge(li1_vpwr)
    dolay::wire::rect pwell     0.145 -0.085 0.315 0.085

    # rail contacts on the site grid
    set count [sites $width]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {0.145 + 0.46 * $i}]
        dolay::wire::rect viali $x -0.085 [expr {$x + 0.17}] 0.085
        dolay::wire::rect viali $x 2.635 [expr {$x + 0.17}] 2.805
    }

    # implants and markers go out through Magic's mask hints
    foreach {layer hint} {psdm PSDM nsdm NSDM hvtp HVTP areaid_sc STDCELL} {
        set boxes {}
        foreach box [dict get $shapes $layer] {
            foreach value $box { lappend boxes [um $value] }
        }
        property MASKHINTS_$hint $boxes
    }
    property FIXED_BBOX "0 0 $w $h"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # rail pins, and well pins where no tie joins the wells to the rails
    dolay::wire::pin VGND metal1 {*}$edge(met1_vgnd) inout ground abutment
    dolay::wire::pin VPWR metal1 {*}$edge(met1_vpwr) inout power abutment
    if {![llength $ties]} {
        dolay::wire::pin VNB pwell 0.145 -0.085 0.315 0.085 inout ground
        dolay::wire::pin VPB nwell 0.145 2.635 0.315 2.805 inout power
    }
}

# Supply ports a schematic must have: a tie joins VPB to VPWR and VNB to
# VGND, so a cell with ties has the rails alone, as the kit's tap cells do
proc dolay::row::supplies {ties} {
    if {[llength $ties]} {
        return {VGND VPWR}
    }
    return {VGND VNB VPB VPWR}
}

proc dolay::row::check_supplies {ports ties} {
    set wanted [supplies $ties]
    set have {}
    foreach name {VGND VNB VPB VPWR} {
        if {$name in $ports} { lappend have $name }
    }
    if {$have ne $wanted} {
        set kind [expr {[llength $ties] ? "with its own ties" : "without ties"}]
        error "a cell $kind has the supply ports [join $wanted {, }], and its schematic has\
               [expr {[llength $have] ? [join $have {, }] : "none"}]"
    }
}

# Taps and their li1 of the tie column at x. The implants come with the
# bands in draw.
proc dolay::row::tie {x} {
    variable tie_shapes
    foreach {layer from to bottom top} $tie_shapes {
        if {$layer in {nsdm psdm}} continue
        dolay::wire::rect $layer [expr {$x + $from}] $bottom [expr {$x + $to}] $top
    }
}

# Device diffusion within tie_clear of a tie column fails
proc dolay::row::check_clear {ties} {
    variable height
    variable tie_clear
    foreach x $ties {
        lassign [keepout $x] from to
        box values [um $from] 0 [um $to] [um $height]
        select clear
        select area allnactivenontap,allpactivenontap
        set found [lindex [what -list] 0]
        set bbox [select bbox]
        select clear
        if {[llength $found]} {
            lassign $bbox x1 y1 x2 y2
            error "device diffusion ([join [lsort -unique [lmap item $found {lindex $item 0}]] {, }])\
                   at x [expr {$x1 / 200.0}] to [expr {$x2 / 200.0}] um comes within $tie_clear um\
                   of the tie column at x $x um"
        }
    }
}
