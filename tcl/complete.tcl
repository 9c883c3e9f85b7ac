#-----------------------------------------------------------------------------
# complete.tcl: completion path that finishes the swing of a CSI node
#-----------------------------------------------------------------------------

namespace eval dolay::complete {
    # Widest drawn device of each group; the diffusion keeps its rail-side
    # edge, so a narrower device only moves away from the routing
    variable widths {
        gate_p  0.45
        gate_n  0.69
        nor_p   0.95
        nor_n   0.5
        hold_p  0.95
        hold_n  0.5
    }
    variable ptop   {gate 2.445 nor 2.435 hold 2.435}
    variable nbase  0.275

    # met1 tracks (y)
    variable node_track   2.17
    variable hold_track   1.20
    variable inverse_track 0.87
    variable release_track 0.50
}

# The node N is held at its rail once the edge has passed and let go when
# the CSI input moves again. Gate names: I the CSI input, IB its inverse,
# G = !(IB & N) on the PMOS hold device and H = !(IB | N) on the NMOS one.
#
#   inverter and NAND    I to IB, then G from IB and N
#   NOR                  H from N and IB
#   hold devices         two fingers each, G on the PMOS, H on the NMOS
#
# The input gate is left for the cell to reach with a poly bar, and N is
# joined on the met1 track at node_track. sizes may narrow any group of
# widths. Returns a dict: input (x of the input gate), node_pad and node (x
# of the first and last N contact on the track) and contact (x of the G and
# H contacts right of the block).
proc dolay::complete::gates {prefix x {sizes {}}} {
    variable widths
    variable ptop
    variable nbase
    variable node_track
    variable hold_track
    variable inverse_track
    variable release_track

    # diffusion widths and centres
    set drawn $widths
    dict for {group width} $sizes {
        if {![dict exists $widths $group]} {
            error "completion has no device group '$group' (groups: [dict keys $widths])"
        }
        if {![string is double -strict $width] || $width <= 0 ||
            [dolay::row::um $width] > [dolay::row::um [dict get $widths $group]]} {
            error "completion $group width '$width' is not a width up to [dict get $widths $group] um"
        }
        dict set drawn $group $width
    }
    foreach group {gate nor hold} {
        set ${group}_pwidth  [dict get $drawn ${group}_p]
        set ${group}_nwidth  [dict get $drawn ${group}_n]
        set ${group}_pcentre [expr {[dict get $ptop $group] - [set ${group}_pwidth] / 2.0}]
        set ${group}_ncentre [expr {$nbase + [set ${group}_nwidth] / 2.0}]
    }

    #-------------------------------------------------------------------------
    # Inverter and NAND: IB | I | rail | IB | G | N | rail
    #-------------------------------------------------------------------------

    set pdevices [list MP${prefix}IB 0.15 MP${prefix}GB 0.15 MP${prefix}GN 0.15]
    set ndevices [list MN${prefix}IB 0.15 MN${prefix}GB 0.15 MN${prefix}GN 0.15]
    lassign [dolay::place::strip pfet $gate_pwidth $x $gate_pcentre $pdevices] columns gates
    dolay::place::strip nfet $gate_nwidth $x $gate_ncentre $ndevices
    lassign $columns inverse rail1 g_p rail2
    lassign $gates input inverse_gate node_gate
    set pbottom [expr {$gate_pcentre - $gate_pwidth / 2.0}]
    set ntop    [expr {$gate_ncentre + $gate_nwidth / 2.0}]

    # gates through the channel
    foreach gate $gates {
        dolay::wire::rect poly [expr {$gate - 0.075}] $ntop [expr {$gate + 0.075}] $pbottom
    }

    # rails
    tie $rail1 $gate_pcentre $gate_ncentre
    tie $rail2 $gate_pcentre ""

    # IB: output column to the NAND gate below the G jog
    set ib_y 1.25
    dolay::wire::rect locali [expr {$inverse - 0.085}] $gate_ncentre \
                             [expr {$inverse + 0.085}] $gate_pcentre
    dolay::wire::rect poly [expr {$inverse_gate - 0.135}] [expr {$ib_y - 0.165}] \
                           [expr {$inverse_gate + 0.135}] [expr {$ib_y + 0.165}]
    dolay::wire::rect locali [expr {$inverse_gate - 0.165}] [expr {$ib_y - 0.085}] \
                             [expr {$inverse_gate + 0.165}] [expr {$ib_y + 0.085}]
    dolay::wire::rect polycont [expr {$inverse_gate - 0.085}] [expr {$ib_y - 0.085}] \
                               [expr {$inverse_gate + 0.085}] [expr {$ib_y + 0.085}]
    dolay::wire::rect locali $inverse [expr {$ib_y - 0.085}] $inverse_gate [expr {$ib_y + 0.085}]
    dolay::wire::mcon $inverse $inverse_track h

    # G: PMOS drains in the middle column, NMOS series end on the right
    jog $g_p $gate_pcentre $rail2 $gate_ncentre 1.71
    dolay::wire::mcon $rail2 $hold_track h

    # N bar from the NAND gate to a pad between the NAND and the NOR
    set bar {1.17 1.32}
    set pad [expr {$rail2 + 0.34}]
    set pad_y 1.60
    lassign $bar y1 y2
    dolay::wire::rect poly [expr {$node_gate - 0.075}] $y1 $pad $y2
    dolay::wire::rect poly [expr {$pad - 0.135}] $y1 [expr {$pad + 0.135}] $pad_y
    dolay::wire::polycon $pad $pad_y
    dolay::wire::mcon $pad $pad_y
    dolay::wire::rect metal1 [expr {$pad - 0.115}] $pad_y [expr {$pad + 0.115}] $node_track

    #-------------------------------------------------------------------------
    # NOR: H | N | hm | IB | rail (PMOS series), rail | N | H | IB | rail
    #-------------------------------------------------------------------------

    set x [expr {$pad + 0.48}]
    set pdevices [list MP${prefix}HN 0.15 MP${prefix}HB 0.15]
    set ndevices [list MN${prefix}HN 0.15 MN${prefix}HB 0.15]
    lassign [dolay::place::strip pfet $nor_pwidth $x $nor_pcentre $pdevices] columns gates
    dolay::place::strip nfet $nor_nwidth $x $nor_ncentre $ndevices
    lassign $columns h_p h_n rail3
    lassign $gates nor_node nor_inverse
    set pbottom [expr {$nor_pcentre - $nor_pwidth / 2.0}]
    set ntop    [expr {$nor_ncentre + $nor_nwidth / 2.0}]
    foreach gate $gates {
        dolay::wire::rect poly [expr {$gate - 0.075}] $ntop [expr {$gate + 0.075}] $pbottom
    }
    dolay::wire::rect poly $pad $y1 [expr {$nor_node + 0.075}] $y2

    # rails
    tie $h_p "" $nor_ncentre
    tie $rail3 $nor_pcentre $nor_ncentre

    # H: PMOS series end on the left, NMOS drains in the middle
    jog $h_p $nor_pcentre $h_n $nor_ncentre 1.135
    dolay::wire::mcon $h_n $release_track h

    # IB pad right of the NOR, on its met1 track
    set ib_pad [expr {$rail3 + 0.42}]
    dolay::wire::rect poly [expr {$nor_inverse - 0.075}] 0.85 $ib_pad 1.0
    dolay::wire::polycon $ib_pad $inverse_track h
    dolay::wire::mcon $ib_pad $inverse_track h
    dolay::wire::rect metal1 $inverse [expr {$inverse_track - 0.07}] $ib_pad \
                             [expr {$inverse_track + 0.07}]

    #-------------------------------------------------------------------------
    # Hold devices: rail | G/H | N | G/H | rail
    #-------------------------------------------------------------------------

    set x [expr {$rail3 + 0.84}]
    lassign [dolay::place::strip pfet $hold_pwidth $x $hold_pcentre \
                 [list MP${prefix}P0 0.15 MP${prefix}P1 0.15]] columns gates
    dolay::place::strip nfet $hold_nwidth $x $hold_ncentre \
        [list MN${prefix}N0 0.15 MN${prefix}N1 0.15]
    lassign $columns rail4 node rail5
    tie $rail4 $hold_pcentre $hold_ncentre
    tie $rail5 $hold_pcentre $hold_ncentre
    dolay::wire::rect locali [expr {$node - 0.085}] $hold_ncentre \
                             [expr {$node + 0.085}] $hold_pcentre
    dolay::wire::mcon $node $node_track

    # split gates: G bar above, H bar below, contacts beyond the last column
    foreach gate $gates {
        dolay::wire::rect poly [expr {$gate - 0.075}] 1.26 [expr {$gate + 0.075}] \
                               [expr {$hold_pcentre - $hold_pwidth / 2.0}]
        dolay::wire::rect poly [expr {$gate - 0.075}] [expr {$hold_ncentre + $hold_nwidth / 2.0}] \
                               [expr {$gate + 0.075}] 1.00
    }
    set contact [expr {$rail5 + 0.50}]
    dolay::wire::rect poly [expr {[lindex $gates 0] - 0.075}] 1.26 $contact 1.41
    dolay::wire::polycon $contact 1.41 h
    dolay::wire::rect poly [expr {[lindex $gates 0] - 0.075}] 0.85 $contact 1.00
    dolay::wire::polycon $contact 0.73 h

    # G and H tracks to their contacts
    dolay::wire::mcon $contact 1.41 h
    dolay::wire::rect metal1 $rail2 [expr {$hold_track - 0.07}] [expr {$contact + 0.145}] \
                             [expr {$hold_track + 0.07}]
    dolay::wire::rect metal1 [expr {$contact - 0.145}] $hold_track [expr {$contact + 0.145}] 1.41
    dolay::wire::mcon $contact 0.73 h
    dolay::wire::rect metal1 $h_n [expr {$release_track - 0.07}] [expr {$contact + 0.145}] \
                             [expr {$release_track + 0.07}]
    dolay::wire::rect metal1 [expr {$contact - 0.145}] $release_track [expr {$contact + 0.145}] 0.73

    # N track across the block
    dolay::wire::rect metal1 [expr {$pad - 0.115}] [expr {$node_track - 0.145}] \
                             [expr {$node + 0.115}] [expr {$node_track + 0.145}]

    return [dict create input $input node_pad $pad node $node contact $contact]
}

# Completion path right of a CSI switch whose gate is at gate and whose node
# column is at node: the gate's poly runs above the IB contact to the input,
# and the node rises in met1 to the node track. Returns the dict of gates.
proc dolay::complete::after_switch {prefix gate node {sizes {}}} {
    variable node_track
    set hold [gates $prefix [expr {$node + 0.57}] $sizes]
    dolay::wire::rect poly [expr {$gate - 0.075}] 1.60 [expr {[dict get $hold input] + 0.075}] 1.75
    dolay::wire::mcon $node 1.85
    dolay::wire::rect metal1 [expr {$node - 0.115}] 1.85 [expr {$node + 0.115}] \
                             [expr {$node_track + 0.145}]
    dolay::wire::rect metal1 [expr {$node - 0.115}] [expr {$node_track - 0.145}] \
                             [dict get $hold node_pad] [expr {$node_track + 0.145}]
    return $hold
}

# li1 from a column's PMOS contact up to VPWR and from its NMOS contact down
# to VGND; an empty centre leaves that side alone
proc dolay::complete::tie {column pcentre ncentre} {
    if {$pcentre ne ""} {
        dolay::wire::rect locali [expr {$column - 0.085}] $pcentre [expr {$column + 0.085}] 2.72
    }
    if {$ncentre ne ""} {
        dolay::wire::rect locali [expr {$column - 0.085}] 0.0 [expr {$column + 0.085}] $ncentre
    }
}

# li1 from a PMOS column down to y, across and down to an NMOS column
proc dolay::complete::jog {pcolumn pcentre ncolumn ncentre y} {
    set left  [expr {min($pcolumn, $ncolumn)}]
    set right [expr {max($pcolumn, $ncolumn)}]
    dolay::wire::rect locali [expr {$pcolumn - 0.085}] [expr {$y - 0.085}] \
                             [expr {$pcolumn + 0.085}] $pcentre
    dolay::wire::rect locali [expr {$left - 0.085}] [expr {$y - 0.085}] \
                             [expr {$right + 0.085}] [expr {$y + 0.085}]
    dolay::wire::rect locali [expr {$ncolumn - 0.085}] $ncentre \
                             [expr {$ncolumn + 0.085}] [expr {$y + 0.085}]
}
