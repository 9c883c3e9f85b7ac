#-----------------------------------------------------------------------------
# dldc4_1.tcl: layout recipe of the series CSI pair
#-----------------------------------------------------------------------------

# Source strips (diffusion centres)
set yp 2.22
set yn 0.485

# Channel lanes of the code poly
set lane_s  1.66
set lane_sb 0.97

# met1 levels of the virtual rails, B1, A1 and N1
set y_vp1 2.225
set y_vp2 1.82
set y_vn1 0.50
set y_vn2 0.87
set y_b1  1.195
set y_a1  0.51
set y_a1_high 0.85
set y_n1  1.53

# Pin strips cover the met1 tracks from 0.85 to 1.87
set pin_low  0.765
set pin_high 1.955

# Contact column centre to gate edge, gap between strips and the clearances
# of a pin: to the nearest column, and to a jumper stub beside it
set reach   0.145
set gap     0.56
set to_pin  0.34
set to_stub 0.44
set stub_to_column 0.34

# Devices           P width  N width  P fingers  gate length
array set stage {
    IV1             {0.95    0.45     2          0.15}
    IV2             {0.95    0.45     2          0.15}
    IV0             {0.95    0.55     2          0.15}
    IV3             {0.95    0.55     2          0.15}
    SW              {0.45    0.42     1          0.15}
    INV             {0.45    0.42     1          0.15}
}
set cap_p {0.95 0.60}
set cap_n {0.55 0.50}
# completion paths on N1 and N2; the holds differ for balance (see the CDL)
set completion_sizes {gate_p 0.45 gate_n 0.45 nor_p 0.60 nor_n 0.45 hold_p 0.95 hold_n 0.50}
set completion_sizes2 {gate_p 0.45 gate_n 0.45 nor_p 0.60 nor_n 0.45 hold_p 0.45 hold_n 0.45}

#-----------------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------------

# Diffusion centres: PMOS from the top of the P band, NMOS from the bottom
proc pcentre {w} { expr {2.445 - $w / 2.0} }
proc ncentre {w} { expr {0.275 + $w / 2.0} }

# li1 from a column's contact to its rail
proc supply {column w side} {
    if {$side eq "p"} {
        rect locali [expr {$column - 0.085}] [pcentre $w] [expr {$column + 0.085}] 2.72
    } else {
        rect locali [expr {$column - 0.085}] 0.0 [expr {$column + 0.085}] [ncentre $w]
    }
}

# Single-gate stage with its P and N gates joined through the channel. The
# source column is on the left (order "sd") or on the right ("ds"); two P
# fingers put the output on both ends and the supply in the middle. Returns
# {columns gates} of the P strip.
proc stage {name kind x order} {
    variable stage
    lassign $stage($kind) pw nw fingers l
    set pdevices [list MP$name $l]
    set ndevices [list MN$name $l]
    if {$fingers == 2} {
        lappend pdevices MP${name}B $l
    }
    lassign [strip pfet $pw $x [pcentre $pw] $pdevices] columns gates
    if {$fingers == 2} {
        lassign $columns out1 supply out2
        set out [expr {$order eq "sd" ? $out2 : $out1}]
        set far [expr {$order eq "sd" ? $out1 : $out2}]
        strip nfet $nw [expr {min($supply, $out)}] [ncentre $nw] $ndevices
        supply $supply $pw p
        supply $supply $nw n
        rect locali [expr {$out - 0.085}] [ncentre $nw] [expr {$out + 0.085}] [pcentre $pw]
        rect locali [expr {$far - 0.085}] 1.115 [expr {$far + 0.085}] [pcentre $pw]
        rect locali [expr {min($far, $out) - 0.085}] 1.115 [expr {max($far, $out) + 0.085}] 1.285
        rect poly [expr {[lindex $gates 0] - 0.075}] 0.95 [expr {[lindex $gates 1] + 0.075}] 1.37
    } else {
        strip nfet $nw $x [ncentre $nw] $ndevices
        lassign $columns left right
        set supply [expr {$order eq "sd" ? $left : $right}]
        set out    [expr {$order eq "sd" ? $right : $left}]
        supply $supply $pw p
        supply $supply $nw n
        rect locali [expr {$out - 0.085}] [ncentre $nw] [expr {$out + 0.085}] [pcentre $pw]
    }
    # a P finger without an NMOS below starts clear of the N strip
    foreach gate $gates {
        set bottom [expr {[ncentre $nw] + $nw / 2.0}]
        if {$fingers == 2 && abs($gate - $out) > 0.3} {
            set bottom [expr {$bottom + 0.075}]
        }
        rect poly [expr {$gate - 0.075}] $bottom [expr {$gate + 0.075}] [expr {[pcentre $pw] - $pw / 2.0}]
    }
    return [list $columns $gates]
}

# Virtual rail clamp and a driver in one strip, every gate on the driver's
# input: P  V | clamp | VPWR | driver | OUT | driver | VPWR
#        N  V | clamp | VGND | driver | OUT
# The clamp holds the rail at its supply while the switch is open and lets
# go when the input moves, one driver delay before the switch closes.
# Returns {columns gates} of the P strip.
proc driver {name kind clamp x} {
    variable stage
    lassign $stage($kind) pw nw fingers l
    if {$fingers != 2} {
        error "driver $kind has $fingers PMOS fingers where its strip draws 2"
    }
    lassign [strip pfet $pw $x [pcentre $pw] \
                 [list MRP$clamp $l MP$name $l MP${name}B $l]] columns gates
    strip nfet $nw $x [ncentre $nw] [list MRN$clamp $l MN$name $l]
    lassign $columns rail vdd out vdd_b
    lassign $gates clamp_gate first second
    supply $vdd $pw p
    supply $vdd $nw n
    supply $vdd_b $pw p
    rect locali [expr {$out - 0.085}] [ncentre $nw] [expr {$out + 0.085}] [pcentre $pw]
    set ntop [expr {[ncentre $nw] + $nw / 2.0}]
    foreach gate [list $clamp_gate $first] {
        rect poly [expr {$gate - 0.075}] $ntop [expr {$gate + 0.075}] [expr {[pcentre $pw] - $pw / 2.0}]
    }
    rect poly [expr {$second - 0.075}] [expr {$ntop + 0.075}] [expr {$second + 0.075}] \
              [expr {[pcentre $pw] - $pw / 2.0}]
    rect poly [expr {$clamp_gate - 0.075}] 1.225 [expr {$second + 0.075}] 1.375
    return [list $columns $gates]
}

# PMOS and NMOS sources of two code bits for both CSIs:
#   VP1 | 1a | VPWR | 2a | VP2 | 2b | VPWR | 1b | VP1
# and the NMOS strip below with the same lengths. With split, a tie column
# parts the strips at VP2, whose two columns are joined in met1. Returns
# {columns gates} with six columns, VP2 twice.
proc pair {a la b lb x {split 0}} {
    variable yp
    variable yn
    variable y_vp1
    variable y_vn1
    variable y_vp2
    variable y_vn2
    if {$split} {
        lassign [strip pfet 0.45 $x $yp [list MP1S$a $la MP2S$a $la]] left gates
        strip nfet 0.42 $x $yn [list MN1S$a $la MN2S$a $la]
        set x [tie_after [lindex $left end]]
        lassign [strip pfet 0.45 $x $yp [list MP2S$b $lb MP1S$b $lb]] right more
        strip nfet 0.42 $x $yn [list MN2S$b $lb MN1S$b $lb]
        set columns [concat $left $right]
        lappend gates {*}$more
        foreach column [list [lindex $left end] $x] {
            mcon $column $y_vp2 h
            rect locali [expr {$column - 0.085}] $y_vp2 [expr {$column + 0.085}] $yp
            mcon $column $y_vn2 h
            rect locali [expr {$column - 0.085}] $yn [expr {$column + 0.085}] $y_vn2
        }
        foreach y [list $y_vp2 $y_vn2] {
            rect metal1 [lindex $left end] [expr {$y - 0.07}] $x [expr {$y + 0.07}]
        }
    } else {
        lassign [strip pfet 0.45 $x $yp \
                     [list MP1S$a $la MP2S$a $la MP2S$b $lb MP1S$b $lb]] columns gates
        strip nfet 0.42 $x $yn [list MN1S$a $la MN2S$a $la MN2S$b $lb MN1S$b $lb]
        set columns [linsert $columns 2 [lindex $columns 2]]
    }
    lassign $columns vp1 vpwr_a - - vpwr_b vp1_b
    foreach column [list $vpwr_a $vpwr_b] {
        supply $column 0.45 p
        supply $column 0.42 n
    }
    foreach column [list $vp1 $vp1_b] {
        mcon $column $y_vp1 h
        mcon $column $y_vn1 h
    }
    return [list $columns $gates]
}

# Tie column on the first site clear of a device column at x. Returns the
# first column place right of it.
proc tie_after {x} {
    variable reach
    set left [dolay::row::um [expr {$x + $reach + $dolay::row::tie_clear}]]
    set site [expr {ceil($left / 92.0) * 0.46}]
    lassign [tie $site] keep_left keep_right
    return [expr {$keep_right + $reach}]
}

# CSI switch pair VP | input | node, its gate reached from the input column
# along the channel through a poly contact set back from the VP column.
# Returns {vp node gate}.
proc csi_switch {csi x input setback} {
    variable yp
    variable yn
    variable stage
    lassign $stage(SW) pw nw fingers l
    lassign [strip pfet $pw $x $yp [list MPS$csi $l]] columns gates
    strip nfet $nw $x $yn [list MNS$csi $l]
    lassign $columns vp node
    set gate [lindex $gates 0]
    set contact [expr {$vp - $setback}]
    rect poly [expr {$gate - 0.075}] 0.695 [expr {$gate + 0.075}] 1.995
    polycon $contact 1.0 h
    rect poly $contact 0.925 [expr {$gate + 0.075}] 1.075
    rect locali $input 0.915 $contact 1.085
    rect locali [expr {$node - 0.085}] $yn [expr {$node + 0.085}] $yp
    return [list $vp $node $gate]
}

# Code bars: S joins the PMOS gates of a bit below the P strip, SB the NMOS
# gates above the N strip
proc s_bar {from to} {
    rect poly $from 1.52 $to 1.87
}
proc sb_bar {from to} {
    variable lane_sb
    rect poly $from 0.77 $to $lane_sb
}

# Jumper of VP2 and VN2 under a pin over a long gate: li1 from the VP2 and
# VN2 column along the gate to a stub beside the pin, where met1 takes over
proc jumper {column stub} {
    variable y_vn2
    variable y_vp2
    variable yn
    variable yp
    rect locali $column [expr {$yp - 0.085}] $stub [expr {$yp + 0.085}]
    rect locali [expr {$stub - 0.085}] $y_vp2 [expr {$stub + 0.085}] [expr {$yp + 0.085}]
    mcon $stub $y_vp2 h
    rect locali $column [expr {$yn - 0.085}] $stub [expr {$yn + 0.085}]
    rect locali [expr {$stub - 0.085}] [expr {$yn - 0.085}] [expr {$stub + 0.085}] $y_vn2
    mcon $stub $y_vn2 h
}

# First x track in a window, or an error naming the pin
proc track_in {name low high} {
    set x [track $low]
    if {$x > $high + 1e-9} {
        error "pin $name has no x track between $low and $high um"
    }
    return $x
}

# Code pin at x: strip, and poly contact on the S bar below the PMOS gate
proc code_pin {name x} {
    variable lane_s
    variable pin_high
    variable pin_low
    pin $name $x $pin_low $pin_high
    polycon $x $lane_s
}

#-----------------------------------------------------------------------------
# Completion path on N1, mirrored so that its input faces IV1
#-----------------------------------------------------------------------------

# The IB column of the completion lands at ib1, its G and H contacts near
# the left edge
set ib1 5.72
mirrored [expr {$ib1 / 2.0}] {
    set hold1 [completion 1 0.0 $completion_sizes]
}
foreach key {input node_pad node contact} {
    set comp1($key) [expr {$ib1 - [dict get $hold1 $key]}]
}

# A1 reaches the input gate from the right, below the IB contact
set a1_drop [expr {$ib1 + 0.35}]
rect poly [expr {$a1_drop - 0.135}] 1.475 [expr {$comp1(input) + 0.075}] 1.625
polycon $a1_drop 1.55
rect locali [expr {$a1_drop - 0.085}] $y_a1 [expr {$a1_drop + 0.085}] 1.55
mcon $a1_drop $y_a1 h

#-----------------------------------------------------------------------------
# Shunt capacitors on N1 and IV0
#-----------------------------------------------------------------------------

# MOS capacitors from the top of the P band and the bottom of the N band,
# gates joined through the channel and contacted in its middle. Returns the
# contact x and the last column.
proc shunt {prefix x} {
    variable cap_n
    variable cap_p
    variable reach
    lassign $cap_p pw pl
    lassign $cap_n nw nl
    lassign [strip pfet $pw $x [pcentre $pw] [list MCP$prefix $pl]] pcolumns
    lassign [strip nfet $nw $x [ncentre $nw] [list MCN$prefix $nl]] ncolumns
    foreach column $pcolumns { supply $column $pw p }
    foreach column $ncolumns { supply $column $nw n }
    set last  [expr {max([lindex $pcolumns end], [lindex $ncolumns end])}]
    set left  [expr {$x + $reach}]
    set right [expr {$last - $reach}]
    rect poly $left [expr {[ncentre $nw] + $nw / 2.0 + 0.075}] \
              $right [expr {[pcentre $pw] - $pw / 2.0 - 0.075}]
    set centre [expr {($left + $right) / 2.0}]
    polycon $centre 1.115 h
    mcon $centre 1.115
    return [list $centre $last]
}

lassign [shunt 1 [tie_after [expr {$a1_drop - 0.165}]]] cap1 x
lassign [stage V0 IV0 [expr {$x + $gap}] sd] columns gates
set b1 [lindex $columns end]
rect poly $cap1 0.95 [expr {[lindex $gates end] + 0.075}] 1.37
rect metal1 [expr {$cap1 - 0.115}] 1.115 [expr {$cap1 + 0.115}] [expr {$y_n1 + 0.095}]

#-----------------------------------------------------------------------------
# A pin, IV1 with the clamps of CSI1, CSI1 switch
#-----------------------------------------------------------------------------

# B1 leaves IV0 on met1 for IV2 right of the sources; N1 comes in on met1
mcon $b1 $y_b1 h
set a [track [expr {$b1 + 0.43}]]
pin A $a $pin_low 2.295
polycon $a 1.30

# A1 drops from its VN1 clear track to the one under the completion input
set jog [expr {$a + 0.45}]
lassign [driver V1 IV1 1 [expr {$jog + 0.36}]] columns gates
lassign $columns vp1_clamp - a1
rect poly [expr {$a - 0.135}] 1.225 [lindex $gates 0] 1.375
mcon $a1 $y_a1_high h
rect metal1 $jog [expr {$y_a1_high - 0.07}] $a1 [expr {$y_a1_high + 0.07}]
rect metal1 [expr {$jog - 0.07}] [expr {$y_a1 - 0.07}] [expr {$jog + 0.07}] [expr {$y_a1_high + 0.07}]
rect metal1 $a1_drop [expr {$y_a1 - 0.07}] [expr {$jog + 0.07}] [expr {$y_a1 + 0.07}]
mcon $vp1_clamp $y_vp1 h
mcon $vp1_clamp $y_vn1 h

# CSI1 switch: VP1 | A1 | N1, with A1 along the channel from the driver to a
# poly contact before the switch
lassign [csi_switch 1 [expr {[lindex $columns end] + $gap}] $a1 0.28] sw1_vp n1
mcon $n1 $y_n1 h
rect metal1 $comp1(node_pad) [expr {$y_n1 - 0.07}] $n1 [expr {$y_n1 + 0.07}]
mcon $sw1_vp $y_vp1 h
mcon $sw1_vp $y_vn1 h
set vp1_from $vp1_clamp

#-----------------------------------------------------------------------------
# Code sources: S3 pin and inverter, sources of S3 and S0
#-----------------------------------------------------------------------------

set s3 [track [expr {$n1 + 0.43}]]
code_pin S3 $s3
rect locali $s3 [expr {$lane_s - 0.085}] [expr {$s3 + 0.385}] [expr {$lane_s + 0.085}]

lassign [stage I3 INV [expr {$s3 + 0.43}] sd] columns gates
set sb3 [lindex $columns end]

lassign [pair 3 0.60 0 4.80 [expr {$sb3 + $gap}] 1] columns gates
lassign $columns col0 col1 col2 col2b col3 col4
lassign $gates g0 g1 g2 g3
# S0 keeps clear of the met1 contacts that join the two VP2 columns
set p0 [track_in S0 [expr {$col2b + $to_stub}] [expr {$col3 - $to_stub - $stub_to_column}]]
code_pin S0 $p0
jumper $col2b [expr {$p0 + $to_stub}]
set vp2_from [expr {$p0 + $to_stub}]
s_bar [expr {$s3 + 0.055}] [expr {$col2 - $reach}]
s_bar [expr {$col2b + $reach}] [expr {$col4 + $gap + $reach + 0.15}]
sb_bar [expr {$col0 + $reach}] [expr {$col2 - $reach}]
sb_bar [expr {$col2b + $reach}] [expr {$col4 - $reach}]
polycon $g0 $lane_sb h
rect locali $sb3 [expr {$lane_sb - 0.085}] $g0 [expr {$lane_sb + 0.085}]
polycon $g3 $lane_sb h

# Inverters of S0 and S2 either side of a tie column
lassign [stage I0 INV [expr {$col4 + $gap}] ds] columns gates
lassign $columns sb0 vpwr0
rect locali $g3 [expr {$lane_sb - 0.085}] $sb0 [expr {$lane_sb + 0.085}]
lassign [stage I2 INV [tie_after $vpwr0] sd] columns gates
set sb2 [lindex $columns end]
set inv2 [lindex $gates 0]

#-----------------------------------------------------------------------------
# Sources of S2 and S1, inverter S1
#-----------------------------------------------------------------------------

# The S2 pin window over a 1.20 um gate is narrower than the track pitch, so
# the pair moves right until a track falls inside it
set x [expr {$sb2 + $gap}]
set p2 [track [expr {$x + 2 * $reach + 1.20 + $stub_to_column + $to_stub}]]
set x [expr {$x + max(0.0, $p2 - ($x + 4 * $reach + 2 * 1.20 - $to_pin))}]
lassign [pair 2 1.20 1 2.40 $x] columns gates
lassign $columns col0 col1 col2 col2b col3 col4
lassign $gates g0 g1 g2 g3
set p2 [track_in S2 [expr {$col1 + $stub_to_column + $to_stub}] [expr {$col2 - $to_pin}]]
set p1 [track_in S1 [expr {$col2 + $to_pin}] [expr {$col3 - $to_stub - $stub_to_column}]]
code_pin S2 $p2
code_pin S1 $p1
jumper $col2 [expr {$p2 - $to_stub}]
jumper $col2 [expr {$p1 + $to_stub}]
set vp2_to    [expr {$p2 - $to_stub}]
set vp2_again [expr {$p1 + $to_stub}]
s_bar [expr {$inv2 - 0.075}] [expr {$col2 - $reach}]
s_bar [expr {$col2 + $reach}] [expr {$col4 + $gap + $reach + 0.15}]
sb_bar [expr {$col0 + $reach}] [expr {$col2 - $reach}]
sb_bar [expr {$col2 + $reach}] [expr {$col4 - $reach}]
polycon $g0 $lane_sb h
rect locali $sb2 [expr {$lane_sb - 0.085}] $g0 [expr {$lane_sb + 0.085}]
polycon $g3 $lane_sb h
set vp1_to $col4

lassign [stage I1 INV [expr {$col4 + $gap}] ds] columns gates
lassign $columns sb1 inv1_vpwr
rect locali $g3 [expr {$lane_sb - 0.085}] $sb1 [expr {$lane_sb + 0.085}]

#-----------------------------------------------------------------------------
# IV2 with the clamps of CSI2, CSI2 switch
#-----------------------------------------------------------------------------

# B1 comes down from its met1 track to the driver's gates
set b1_drop [expr {[tie_after $inv1_vpwr] + 0.20}]
polycon $b1_drop 1.30
mcon $b1_drop $y_b1 h
rect metal1 $b1 [expr {$y_b1 - 0.07}] $b1_drop [expr {$y_b1 + 0.07}]
lassign [driver V2 IV2 2 [expr {$b1_drop + 0.60}]] columns gates
lassign $columns vp2_clamp - c1
rect poly [expr {$b1_drop - 0.135}] 1.225 [lindex $gates 0] 1.375

# CSI2 switch: VP2 | C1 | N2, with C1 along the channel from the driver to a
# poly contact before the switch, clear of the VN2 stub
lassign [csi_switch 2 [expr {[lindex $columns end] + 0.80}] $c1 0.45] vp2 n2 gate
foreach column [list $vp2_clamp $vp2] {
    foreach {y stub} [list $y_vp2 [list $y_vp2 $yp] $y_vn2 [list $yn $y_vn2]] {
        mcon $column $y h
        rect locali [expr {$column - 0.085}] [lindex $stub 0] [expr {$column + 0.085}] [lindex $stub 1]
    }
}

# VP2 and VN2 from the S0 jumper to the S2 jumper, and on to the switch
foreach y [list $y_vp2 $y_vn2] {
    rect metal1 $vp2_from [expr {$y - 0.07}] $vp2_to [expr {$y + 0.07}]
    rect metal1 $vp2_again [expr {$y - 0.07}] $vp2 [expr {$y + 0.07}]
}

#-----------------------------------------------------------------------------
# Completion path on N2
#-----------------------------------------------------------------------------

set hold2 [completion_after 2 $gate $n2 $completion_sizes2]
set node_track $dolay::complete::node_track

#-----------------------------------------------------------------------------
# Shunt capacitors on N2 and IV3
#-----------------------------------------------------------------------------

lassign [shunt 2 [tie_after [expr {[dict get $hold2 contact] + 0.05}]]] cap2 x
rect metal1 [expr {$cap2 - 0.115}] 1.115 [expr {$cap2 + 0.115}] [expr {$node_track + 0.145}]
rect metal1 [dict get $hold2 node] [expr {$node_track - 0.145}] [expr {$cap2 + 0.115}] \
            [expr {$node_track + 0.145}]

# output column on an x track
lassign $stage(IV3) pw nw fingers
set span [expr {$fingers * (2 * $reach + 0.15)}]
set x [expr {[track [expr {$x + $gap + $span}]] - $span}]
lassign [stage V3 IV3 $x sd] columns gates
set out [lindex $columns end]
rect poly $cap2 0.95 [expr {[lindex $gates end] + 0.075}] 1.37
pin X $out $pin_low $pin_high

#-----------------------------------------------------------------------------
# Virtual rails VP1 and VN1
#-----------------------------------------------------------------------------

# the lines keep to the supply side of their contacts, away from VP2 and VN2
rail $vp1_from $vp1_to [expr {$y_vp1 - 0.025}] [expr {$y_vp1 + 0.115}]
rail $vp1_from $vp1_to [expr {$y_vn1 - 0.115}] [expr {$y_vn1 + 0.025}]

width [expr {$out + 0.69}]
