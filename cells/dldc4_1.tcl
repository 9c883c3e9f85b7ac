#-----------------------------------------------------------------------------
# dldc4_1.tcl: layout recipe of the series CSI pair
#-----------------------------------------------------------------------------

# Source strips (diffusion centres)
set yp 2.22
set yn 0.485

# met1 levels
set y_b1      1.195
set y_a1      0.51
set y_a1_high 0.85
set y_n1      1.53

# Virtual rails at the clamps, the switches and across the code banks
set y_rail_p  2.225
set y_rail_n  0.50

# Virtual rails over the sources, one level each on both sides
array set y_vp {1 2.225 2 1.87}
array set y_vn {1 0.50  2 0.85}

# li1 levels of the wires that pass under a pin strip
set hop_high 2.21
set hop_mid  0.84
set hop_low  0.50

# Pin strips cover the met1 tracks 1.19, 1.53 and 1.87
set pin_low  1.105
set pin_high 1.955

# Contact column centre to gate edge, gap between strips, a met1 pad centre
# to the track of a pin, and the pitch of the pins of a code bank
set reach      0.145
set gap        0.56
set pad_off    0.43
set bank_pitch 0.92

# Code of a side in the channel: S of the outer and inner bit and SB of the
# outer bit on poly lanes into the sources, SB of the inner bit on met1
set lane_s_outer   1.80
set lane_s_inner   1.35
set lane_sb_outer  0.90

# met1 tracks of the S lanes where they pass the other inverter of the side
set track_s_outer  1.87
set track_s_inner  0.85

# B1 and SB of the inner bit across each side. They change places from one
# side to the other, so that VP2 and VN2 each run beside B1 on one side and
# beside SB on the other.
array set track_b1       {1 1.53  2 1.195}
array set track_sb_inner {1 1.195 2 1.53}

# Source length of each code bit, and the bits of each side, outer first
array set length {0 4.80 1 2.40 2 1.20 3 0.60}
array set side_bits {1 {3 1} 2 {2 0}}

# Devices           P width  N width  P fingers  gate length
array set stage {
    IV1             {0.65    0.45     2          0.15}
    IV2             {0.95    0.45     2          0.15}
    IV0             {0.95    0.55     2          0.15}
    IV3             {0.95    0.55     2          0.15}
    SW              {0.45    0.42     2          0.15}
    INV             {0.45    0.42     1          0.15}
}
set clamp_sizes {0.95 0.45}
set cap_p {0.95 0.60}
set cap_n {0.55 0.50}
# Completion paths, alike on N1 and N2
set completion_sizes {gate_p 0.45 gate_n 0.45 nor_p 0.45 nor_n 0.45 hold_p 0.45 hold_n 0.45}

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

# Virtual rail clamp beside a driver, every gate on the driver's input:
#   P  V | clamp | VPWR    VPWR | driver | OUT | driver | VPWR
#   N  V | clamp | VGND    VGND | driver | OUT
# The clamp holds the rail at its supply while the switch is open and lets
# go when the input moves, one driver delay before the switch closes. The
# clamp has its own strip because a trimmed driver is narrower than the
# clamp. Returns {columns gates} of the P strips.
proc driver {name kind clamp x} {
    variable stage
    variable clamp_sizes
    variable gap
    lassign $stage($kind) pw nw fingers l
    lassign $clamp_sizes cpw cnw
    if {$fingers != 2} {
        error "driver $kind has $fingers PMOS fingers where its strip draws 2"
    }

    # clamp pair
    lassign [strip pfet $cpw $x [pcentre $cpw] [list MRP$clamp $l]] columns gates
    strip nfet $cnw $x [ncentre $cnw] [list MRN$clamp $l]
    lassign $columns rail vdd
    set clamp_gate [lindex $gates 0]
    supply $vdd $cpw p
    supply $vdd $cnw n
    rect poly [expr {$clamp_gate - 0.075}] [expr {[ncentre $cnw] + $cnw / 2.0}] \
              [expr {$clamp_gate + 0.075}] [expr {[pcentre $cpw] - $cpw / 2.0}]

    # driver
    set x [expr {$vdd + $gap}]
    lassign [strip pfet $pw $x [pcentre $pw] [list MP$name $l MP${name}B $l]] columns gates
    strip nfet $nw $x [ncentre $nw] [list MN$name $l]
    lassign $columns vdd_a out vdd_b
    lassign $gates first second
    supply $vdd_a $pw p
    supply $vdd_a $nw n
    supply $vdd_b $pw p
    rect locali [expr {$out - 0.085}] [ncentre $nw] [expr {$out + 0.085}] [pcentre $pw]
    set ntop [expr {[ncentre $nw] + $nw / 2.0}]
    rect poly [expr {$first - 0.075}] $ntop [expr {$first + 0.075}] [expr {[pcentre $pw] - $pw / 2.0}]
    rect poly [expr {$second - 0.075}] [expr {$ntop + 0.075}] [expr {$second + 0.075}] \
              [expr {[pcentre $pw] - $pw / 2.0}]
    rect poly [expr {$clamp_gate - 0.075}] 1.225 [expr {$second + 0.075}] 1.375
    return [list [list $rail $vdd $vdd_a $out $vdd_b] [list $clamp_gate $first $second]]
}

# Left edge of the first site clear of a device column at x
proc tie_site {x} {
    variable reach
    set left [dolay::row::um [expr {$x + $reach + $dolay::row::tie_clear}]]
    return [expr {ceil($left / 92.0) * 0.46}]
}

# Tie column on the first site clear of a device column at x. Returns the
# first column place right of it.
proc tie_after {x} {
    variable reach
    lassign [tie [tie_site $x]] keep_left keep_right
    return [expr {$keep_right + $reach}]
}

# CSI switch pair of two fingers VP | input | node | input | VP, its gates
# reached from the input column along the channel through a poly contact set
# back from the VP column. Returns {vp node gate}.
proc csi_switch {csi x input setback} {
    variable yp
    variable yn
    variable stage
    variable y_rail_p
    variable y_rail_n
    lassign $stage(SW) pw nw fingers l
    lassign [strip pfet $pw $x $yp [list MPS$csi $l MPS${csi}B $l]] columns gates
    strip nfet $nw $x $yn [list MNS$csi $l MNS${csi}B $l]
    lassign $columns vp node vp_far
    set contact [expr {$vp - $setback}]
    foreach gate $gates {
        rect poly [expr {$gate - 0.075}] 0.695 [expr {$gate + 0.075}] 1.995
    }
    polycon $contact 1.0 h
    rect poly $contact 0.925 [expr {[lindex $gates 1] + 0.075}] 1.075
    rect locali $input 0.915 $contact 1.085
    rect locali [expr {$node - 0.085}] $yn [expr {$node + 0.085}] $yp
    mcon $vp_far $y_rail_p h
    mcon $vp_far $y_rail_n h
    rect metal1 $vp [expr {$y_rail_p - 0.115}] $vp_far [expr {$y_rail_p + 0.115}]
    rect metal1 $vp [expr {$y_rail_n - 0.115}] $vp_far [expr {$y_rail_n + 0.115}]
    return [list $vp $node [lindex $gates 0]]
}

# Wire of one layer along the points {x y x y ...}
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc li1_path   {points} { path locali 0.17 $points }
proc met1_path  {points} { path metal1 0.14 $points }

#-----------------------------------------------------------------------------
# Halves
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

# One half in the frame of CSI1, from its completion path at the left edge to
# its switch: shunt capacitors, the load inverter, the input column, the
# driver beside the clamps and the switch. The input column holds pin A in
# the half of CSI1, and pin X beside the drop of B1 in that of CSI2. comp
# gives the places of the completion path, drawn by the caller with its input
# facing the driver. Returns the places that the rails and B1 meet.
proc half {k comp ib} {
    variable gap
    variable pad_off
    variable pin_low
    variable pin_high
    variable hop_high
    variable hop_mid
    variable hop_low
    variable y_a1
    variable y_a1_high
    variable y_n1
    variable y_b1
    variable y_rail_p
    variable y_rail_n
    set load [dict get {1 {V0 IV0} 2 {V3 IV3}} $k]

    # A1 reaches the input gate of the completion path below its IB contact
    set drop [expr {$ib + 0.35}]
    rect poly [expr {$drop - 0.135}] 1.475 [expr {[dict get $comp input] + 0.075}] 1.625
    polycon $drop 1.55
    rect locali [expr {$drop - 0.085}] $y_a1 [expr {$drop + 0.085}] 1.55
    mcon $drop $y_a1 h

    # shunt capacitors and the load inverter, its output on an x track
    lassign [shunt $k [tie_after [expr {$drop - 0.165}]]] cap x
    set x [expr {[track [expr {$x + $gap + 0.88}]] - 0.88}]
    lassign [stage {*}$load $x sd] columns gates
    set out [lindex $columns end]
    rect poly $cap 0.95 [expr {[lindex $gates end] + 0.075}] 1.37
    rect metal1 [expr {$cap - 0.115}] 1.115 [expr {$cap + 0.115}] [expr {$y_n1 + 0.095}]

    # Input column. N and A1 pass it in li1, and so does the load output,
    # to B1 on met1 or to pin X.
    set a     [expr {$out + 0.92}]
    set near  [expr {$a - $pad_off}]
    set far   [expr {$a + $pad_off}]
    set a1_up [expr {$a + 0.95}]
    if {$k == 1} {
        pin A $a $pin_low $pin_high
        polycon $a 1.30
        li1_path [list $out $hop_mid $far $hop_mid]
        mcon $far $hop_mid h
        met1_path [list $far $hop_mid $far $y_b1]
        set input $a
        set b1 $far
    } else {
        li1_path [list $out $hop_mid $a $hop_mid]
        pin X $a [expr {$hop_mid - 0.085}] $pin_high
        set input [expr {$a + 0.46}]
        polycon $input 1.30
        mcon $input $y_b1 h
        set b1 $input
    }

    rect metal1 $drop [expr {$y_a1 - 0.07}] $near [expr {$y_a1 + 0.07}]
    mcon $near $hop_low h
    li1_path [list $near $hop_low $a1_up $hop_low]
    mcon $a1_up $hop_low h
    met1_path [list $a1_up $hop_low $a1_up $y_a1_high]

    rect metal1 [dict get $comp node_pad] [expr {$y_n1 - 0.07}] $near [expr {$y_n1 + 0.07}]
    met1_path [list $near $y_n1 $near $hop_high]
    mcon $near $hop_high h
    li1_path [list $near $hop_high $far $hop_high]
    mcon $far $hop_high h
    met1_path [list $far $hop_high $far $y_n1]

    # Driver beside its clamps. The clamp column keeps its rail pad clear of
    # the pad of A1.
    lassign [driver V$k IV$k $k [expr {$a1_up + $pad_off}]] columns gates
    lassign $columns clamp - - a1
    rect poly [expr {$input - 0.135}] 1.225 [lindex $gates 0] 1.375
    mcon $a1 $y_a1_high h
    rect metal1 [expr {$a1_up - 0.07}] [expr {$y_a1_high - 0.07}] $a1 [expr {$y_a1_high + 0.07}]
    mcon $clamp $y_rail_p h
    mcon $clamp $y_rail_n h

    # switch: VP | A1 | N | A1 | VP, with A1 along the channel from the
    # driver to a poly contact before the switch
    lassign [csi_switch $k [expr {[lindex $columns end] + $gap}] $a1 0.28] vp node
    mcon $node $y_n1 h
    rect metal1 $far [expr {$y_n1 - 0.07}] $node [expr {$y_n1 + 0.07}]
    mcon $vp $y_rail_p h
    mcon $vp $y_rail_n h
    return [dict create clamp $clamp node $node b1 $b1]
}

#-----------------------------------------------------------------------------
# Code banks and sources
#-----------------------------------------------------------------------------

# Each CSI has a side of its own between its switch and the centre tie: the
# pins and inverters of two code bits, then the sources of those two bits
# for both CSIs, PMOS stacked over NMOS. The side of CSI2 is the mirror image
# of that of CSI1 about the centre tie, so every virtual rail taps two
# columns on its own side and two on the other:
#   P  S_o S_i | I_i I_o | VPk S_o VPWR S_o VPk' | tie | VPk' S_i VPWR S_i VPk
#   N                    | VNk S_o VGND S_o VNk' | tie | VNk' S_i VGND S_i VNk
# Places are given in the frame of the side of CSI1, code at the left.

# Largest x track at or left of x
proc track_below {x} {
    set found [track $x]
    if {$found > $x + 1e-9} {
        set found [expr {$found - 0.46}]
    }
    return $found
}

# Column places of a side whose inner source column is at c4, worked out
# towards the code
proc side_plan {outer inner c4} {
    variable length
    variable bank_pitch
    variable pad_off
    set lo $length($outer)
    set li $length($inner)
    dict set plan c4  $c4
    dict set plan c3  [expr {$c4 - 0.29 - $li}]
    dict set plan c2b [expr {$c4 - 0.58 - 2 * $li}]
    set tie [expr {floor(([dolay::row::um [dict get $plan c2b]] - 147) / 92.0) * 0.46}]
    dict set plan tie $tie
    dict set plan c2a [expr {$tie - 0.275}]
    dict set plan c1  [expr {$tie - 0.565 - $lo}]
    dict set plan c0  [expr {$tie - 0.855 - 2 * $lo}]

    # vias of the code, inverters and pins
    set x [dict get $plan c0]
    foreach {key step} {s_inner_down 0.44 sb_outer_pad 0.44 out_outer 0.42
                        vpwr_outer 0.44 s_outer_down 0.42 s_inner_up 0.55
                        sb_inner_pad 0.47 out_inner 0.34 vpwr_inner 0.44
                        s_outer_up 0.42} {
        set x [expr {$x - $step}]
        dict set plan $key $x
    }
    set inner_pin [track_below [expr {$x - 0.86}]]
    dict set plan pin_inner $inner_pin
    dict set plan pin_outer [expr {$inner_pin - $bank_pitch}]
    dict set plan near [expr {$inner_pin - $bank_pitch - $pad_off}]
    dict set plan near_n [expr {$inner_pin - $bank_pitch - 2 * $pad_off}]
    dict set plan far [expr {$inner_pin + $pad_off}]
    dict set plan far_n [expr {$inner_pin + 2 * $pad_off}]
    return $plan
}

# Rail contact of a source column: met1 on the contact itself, or on li1
# stepped into the channel
proc rail_tap {column py ny} {
    variable yp
    variable yn
    if {abs($py - $yp) > 0.01} {
        rect locali [expr {$column - 0.085}] $py [expr {$column + 0.085}] $yp
    }
    mcon $column $py h
    if {abs($ny - $yn) > 0.02} {
        rect locali [expr {$column - 0.085}] $yn [expr {$column + 0.085}] $ny
    }
    mcon $column $ny h
}

# Horizontal met1 of a rail from x1 to x2 at y
proc rail_run {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# One side: own is the CSI whose rails come in with the code, axis the
# centre of the centre tie
proc side {own plan axis} {
    variable side_bits
    variable length
    variable yp
    variable yn
    variable y_vp
    variable y_vn
    variable y_rail_p
    variable y_rail_n
    variable y_b1
    variable hop_high
    variable hop_mid
    variable hop_low
    variable pin_low
    variable pin_high
    variable lane_s_outer
    variable lane_s_inner
    variable lane_sb_outer
    variable track_sb_inner
    variable track_b1
    variable track_s_outer
    variable track_s_inner
    set other [expr {3 - $own}]
    lassign $side_bits($own) outer inner
    set lo $length($outer)
    set li $length($inner)
    dict with plan {}

    # sources
    strip pfet 0.45 $c0 $yp [list MP${own}S$outer $lo MP${other}S$outer $lo]
    strip nfet 0.42 $c0 $yn [list MN${own}S$outer $lo MN${other}S$outer $lo]
    strip pfet 0.45 $c2b $yp [list MP${other}S$inner $li MP${own}S$inner $li]
    strip nfet 0.42 $c2b $yn [list MN${other}S$inner $li MN${own}S$inner $li]
    foreach column [list $c1 $c3] {
        supply $column 0.45 p
        supply $column 0.42 n
    }
    tie $tie

    # code plates under the PMOS and over the NMOS gates of each bit
    rect poly [expr {$c0 + 0.145}] 1.725 [expr {$c2a - 0.145}] 1.875
    rect poly [expr {$c0 + 0.145}] 0.815 [expr {$c2a - 0.145}] 0.975
    rect poly [expr {$c2b + 0.145}] 1.725 [expr {$c4 - 0.145}] 1.875
    rect poly [expr {$c2b + 0.145}] 0.815 [expr {$c4 - 0.145}] 0.975

    # Virtual rails. The own rails come in at the levels of the bank and
    # take their source levels on the way to the other side's sources.
    rail_tap $c0 $y_rail_p $y_rail_n
    rail_tap $c4 $y_vp($own) $y_vn($own)
    rail_tap $c2a $y_vp($other) $y_vn($other)
    rail_tap $c2b $y_vp($other) $y_vn($other)
    set step [expr {$c2a - 0.40}]
    foreach {from bank level} [list $far $y_rail_p $y_vp($own) $far_n $y_rail_n $y_vn($own)] {
        rail_run $from $step $bank
        rect metal1 [expr {$step - 0.07}] [expr {min($bank, $level) - 0.07}] \
                    [expr {$step + 0.07}] [expr {max($bank, $level) + 0.07}]
        rail_run $step $axis $level
    }
    rail_run $c2a $axis $y_vp($other)
    rail_run $c2a $axis $y_vn($other)

    # rails and B1 under and over the pins in li1
    mcon $near $hop_high h
    li1_path [list $near $hop_high $far $hop_high]
    mcon $far $hop_high h
    mcon $near_n $hop_low h
    li1_path [list $near_n $hop_low $far_n $hop_low]
    mcon $far_n $hop_low h
    met1_path [list $near $y_b1 $near $hop_mid]
    mcon $near $hop_mid h
    li1_path [list $near $hop_mid $far $hop_mid]
    mcon $far $hop_mid h
    met1_path [list $far $hop_mid $far $track_b1($own)]
    rail_run $far $axis $track_b1($own)
    rect metal1 [expr {$axis - 0.07}] [expr {$track_b1(2) - 0.07}] [expr {$axis + 0.07}] \
                [expr {$track_b1(1) + 0.07}]

    # pins
    pin S$outer $pin_outer $pin_low $pin_high
    polycon $pin_outer 1.79
    pin S$inner $pin_inner $pin_low $pin_high
    polycon $pin_inner 1.27

    # inverters
    lassign [stage I$inner INV $vpwr_inner sd] columns gates
    lassign [stage I$outer INV $vpwr_outer sd] columns gates

    # S of the outer bit: under the inner pin, over the inner inverter on
    # met1, through its own inverter gate into the outer sources
    rect poly $pin_outer [expr {$lane_s_outer - 0.075}] $s_outer_up [expr {$lane_s_outer + 0.075}]
    foreach x [list $s_outer_up $s_outer_down] {
        polycon $x 1.72 h
        rect locali [expr {$x - 0.085}] 1.72 [expr {$x + 0.085}] $track_s_outer
        mcon $x $track_s_outer h
    }
    rail_run $s_outer_up $s_outer_down $track_s_outer
    rect poly $s_outer_down [expr {$lane_s_outer - 0.075}] [expr {$c2a - 0.145}] \
              [expr {$lane_s_outer + 0.075}]

    # S of the inner bit: through its inverter gate, over the outer inverter
    # on met1, under the outer sources and the tie to a stub on its gates
    rect poly $pin_inner 1.195 $s_inner_up 1.345
    polycon $s_inner_up 1.27 h
    rect locali [expr {$s_inner_up - 0.085}] $track_s_inner [expr {$s_inner_up + 0.085}] 1.27
    mcon $s_inner_up $track_s_inner h
    rail_run $s_inner_up $s_inner_down $track_s_inner
    mcon $s_inner_down $track_s_inner h
    rect locali [expr {$s_inner_down - 0.085}] $track_s_inner [expr {$s_inner_down + 0.085}] $lane_s_inner
    polycon $s_inner_down $lane_s_inner h
    set stub [expr {$c2b + 0.22}]
    rect poly $s_inner_down [expr {$lane_s_inner - 0.075}] [expr {$stub + 0.075}] \
              [expr {$lane_s_inner + 0.075}]
    rect poly [expr {$stub - 0.075}] [expr {$lane_s_inner - 0.075}] [expr {$stub + 0.075}] 1.80

    # SB of the outer bit on a poly lane into its gates
    rect locali $out_outer [expr {$lane_sb_outer - 0.085}] $sb_outer_pad \
                [expr {$lane_sb_outer + 0.085}]
    polycon $sb_outer_pad $lane_sb_outer h
    rect poly $sb_outer_pad 0.815 [expr {$c2a - 0.145}] 0.975

    # SB of the inner bit on met1 to a drop beside the stub of S
    set drop [expr {$stub + 0.45}]
    rect locali $out_inner [expr {$track_sb_inner($own) - 0.085}] $sb_inner_pad \
                [expr {$track_sb_inner($own) + 0.085}]
    mcon $sb_inner_pad $track_sb_inner($own) h
    rail_run $sb_inner_pad $drop $track_sb_inner($own)
    mcon $drop $track_sb_inner($own) h
    rect locali [expr {$drop - 0.085}] 0.97 [expr {$drop + 0.085}] $track_sb_inner($own)
    polycon $drop 0.97 h
}

#-----------------------------------------------------------------------------
# Cell
#-----------------------------------------------------------------------------

# Half of CSI1, its completion path mirrored so that the input faces IV1.
# The IB column of the completion path lands at ib, its G and H contacts
# near the left edge.
set ib 5.72
mirrored [expr {$ib / 2.0}] {
    set hold [completion 1 0.0 $completion_sizes]
}
set half1 [half 1 [dict map {key value} $hold {expr {$ib - $value}}] $ib]
set x [tie_after [expr {[dict get $half1 node] + 0.30}]]

# Side of CSI1, moved by whole sites until its bank clears the tie, then
# the centre tie after its sources
lassign $side_bits(1) outer inner
set plan [side_plan $outer $inner 100.0]
set shift [expr {ceil(([dolay::row::um $x] - [dolay::row::um [dict get $plan near_n]]) / 92.0) * 0.46}]
set plan1 [side_plan $outer $inner [expr {100.0 + $shift}]]
set c4 [dict get $plan1 c4]
set site [tie_site $c4]
tie $site
set centre [expr {$site + 0.23}]
side 1 $plan1 $centre

# Side of CSI2, mirrored about the centre tie
lassign $side_bits(2) outer inner
set plan2 [side_plan $outer $inner $c4]
mirrored $centre {
    side 2 $plan2 $centre
}
set near2   [expr {2 * $centre - [dict get $plan2 near]}]
set near2_n [expr {2 * $centre - [dict get $plan2 near_n]}]

# Half of CSI2, the mirror image of that of CSI1 about the middle of the
# cell, which is as wide as the side of CSI2 needs
set cell_width [expr {ceil(([dolay::row::um $near2_n] + [dolay::row::um $x]) / 92.0) * 0.46}]
set hold [completion 2 [expr {$cell_width - $ib}] $completion_sizes]
mirrored [expr {$cell_width / 2.0}] {
    set half2 [half 2 [dict map {key value} $hold {expr {$cell_width - $value}}] $ib]
    tie_after [expr {[dict get $half2 node] + 0.30}]
}

# rails and B1 between the halves and their banks
rail_run [dict get $half1 clamp] [dict get $plan1 near] $y_rail_p
rail_run [dict get $half1 clamp] [dict get $plan1 near_n] $y_rail_n
rail_run [dict get $half1 b1] [dict get $plan1 near] $y_b1
set clamp2 [expr {$cell_width - [dict get $half2 clamp]}]
rail_run $near2 $clamp2 $y_rail_p
rail_run $near2_n $clamp2 $y_rail_n
rail_run $near2 [expr {$cell_width - [dict get $half2 b1]}] $y_b1

strips_alone
width $cell_width
