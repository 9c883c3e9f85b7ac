#-----------------------------------------------------------------------------
# dldc4_1.tcl: layout recipe of the series CSI pair
#-----------------------------------------------------------------------------

# Source strips (diffusion centres)
set yp 2.22
set yn 0.485

# met1 levels
set y_vp1     2.225
set y_vp2     1.82
set y_vn1     0.50
set y_b1      1.195
set y_a1      0.51
set y_a1_high 0.85
set y_n1      1.53

# met1 levels of VN1 and VP2 where they cross to the far source strip, clear
# of the supply rails
set y_vn1_pmos 0.87
set y_vn1_nmos 1.53
set y_vp2_inv  2.225
set y_vp2_nmos 1.87

# li1 levels of the wires that pass under a pin strip
set hop_high 2.21
set hop_mid  0.84
set hop_low  0.50

# Pin strips cover the met1 tracks 1.19, 1.53 and 1.87
set pin_low  1.105
set pin_high 1.955

# Contact column centre to gate edge, gap between strips, a met1 pad centre
# to the track of a pin, and the pitch of pins in the code bank
set reach    0.145
set gap      0.56
set pad_off  0.43
set bank_pitch 0.92

# met1 tracks of the code and inverted code across the inverters
set track_low  0.84
set track_mid  1.52
set track_high 1.86

# Devices           P width  N width  P fingers  gate length
array set stage {
    IV1             {0.65    0.45     2          0.15}
    IV2             {0.95    0.45     2          0.15}
    IV0             {0.95    0.55     2          0.15}
    IV3             {0.95    0.55     2          0.15}
    SW              {0.45    0.42     1          0.15}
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

# Wire of one layer along the points {x y x y ...}
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc poly_path  {points} { path poly 0.15 $points }
proc li1_path   {points} { path locali 0.17 $points }
proc met1_path  {points} { path metal1 0.14 $points }

# Gates of one code bit joined below the PMOS strip down to y, or above the
# NMOS strip up to y, across both gates and the column between them
proc pgate_bar {left right y} {
    rect poly $left [expr {$y - 0.075}] $right 1.87
}
proc ngate_bar {left right y} {
    rect poly $left 0.82 $right [expr {$y + 0.075}]
}

# Inverter whose input arrives on a poly bar at y over its supply column.
# Returns {supply output}.
proc code_inverter {bit x y} {
    lassign [stage I$bit INV $x sd] columns gates
    lassign $columns supply output
    rect poly $supply [expr {$y - 0.165}] [expr {[lindex $gates 0] + 0.075}] [expr {$y + 0.165}]
    return [list $supply $output]
}

# One code line leaves its met1 track for the inverter at its end, and the
# output of the inverter before takes the track over. The code runs in li1
# from its pad on the track to y_in, the inverted code from the output
# column at y_out to its pad. Returns the supply column of the inverter.
proc exchange {output track y_in y_out} {
    set drop [expr {$output + 0.34}]
    set rise [expr {$drop + 0.43}]
    set supply [expr {$rise + 0.34}]
    mcon $drop $track h
    li1_path [list $drop $track $drop $y_in $supply $y_in]
    polycon $supply $y_in
    li1_path [list $output $y_out $rise $y_out $rise $track]
    mcon $rise $track h
    return $supply
}

# Gate span of the devices between two contact columns
proc span {left right} {
    variable reach
    list [expr {$left + $reach}] [expr {$right - $reach}]
}

# A code lane of the bank meets its pin's contact
proc lane_to_pad {x from to} {
    rect poly [expr {$x - 0.135}] [expr {min($from, $to) - 0.075}] \
              [expr {$x + 0.135}] [expr {max($from, $to) + 0.075}]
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

# B1, A1 and N1 pass under the A strip in li1
set a [track [expr {$b1 + 0.77}]]
pin A $a $pin_low $pin_high
polycon $a 1.30
set near  [expr {$a - $pad_off}]
set far   [expr {$a + $pad_off}]
set a1_up [expr {$a + 0.95}]

li1_path [list $b1 $hop_mid $far $hop_mid]
mcon $far $hop_mid h
met1_path [list $far $hop_mid $far $y_b1]

rect metal1 $a1_drop [expr {$y_a1 - 0.07}] $near [expr {$y_a1 + 0.07}]
mcon $near $hop_low h
li1_path [list $near $hop_low $a1_up $hop_low]
mcon $a1_up $hop_low h
met1_path [list $a1_up $hop_low $a1_up $y_a1_high]

rect metal1 $comp1(node_pad) [expr {$y_n1 - 0.07}] $near [expr {$y_n1 + 0.07}]
met1_path [list $near $y_n1 $near $hop_high]
mcon $near $hop_high h
li1_path [list $near $hop_high $far $hop_high]
mcon $far $hop_high h
met1_path [list $far $hop_high $far $y_n1]

# IV1 and the clamps; the clamp column keeps its VN1 pad clear of A1's
lassign [driver V1 IV1 1 [expr {$a1_up + $pad_off}]] columns gates
lassign $columns vp1_clamp - - a1
rect poly [expr {$a - 0.135}] 1.225 [lindex $gates 0] 1.375
mcon $a1 $y_a1_high h
rect metal1 [expr {$a1_up - 0.07}] [expr {$y_a1_high - 0.07}] $a1 [expr {$y_a1_high + 0.07}]
mcon $vp1_clamp $y_vp1 h
mcon $vp1_clamp $y_vn1 h

# CSI1 switch: VP1 | A1 | N1, with A1 along the channel from the driver to a
# poly contact before the switch
lassign [csi_switch 1 [expr {[lindex $columns end] + $gap}] $a1 0.28] sw1_vp n1
mcon $n1 $y_n1 h
rect metal1 $far [expr {$y_n1 - 0.07}] $n1 [expr {$y_n1 + 0.07}]
mcon $sw1_vp $y_vp1 h
mcon $sw1_vp $y_vn1 h

#-----------------------------------------------------------------------------
# PMOS sources of both CSIs
#-----------------------------------------------------------------------------

# VP1 | S0 | VPWR | tie | VPWR | S0 | VP2 | S1 | VPWR | S1 | VP1 | tie | VP1
# | S2 | VPWR | S2 | VP2 | S3 | VPWR | S3 | VP1, with the code on poly lanes
# below the strips. S3 is nearest the code pins and takes the top lane.
set x [tie_after [expr {$n1 + 0.30}]]
lassign [strip pfet 0.45 $x $yp {MP1S0 4.80}] first
set x [tie_after [lindex $first end]]
lassign [strip pfet 0.45 $x $yp \
             {MP2S0 4.80 MP2S1 2.40 MP1S1 2.40}] second
set tie_s1 [tie_after [lindex $second end]]
set x [expr {$tie_s1 + 0.60}]
lassign [strip pfet 0.45 $x $yp \
             {MP1S2 1.20 MP2S2 1.20 MP2S3 0.60 MP1S3 0.60}] third
lassign $first  p_vp1_0 p_vpwr_0
lassign $second p_vpwr_1 p_vp2_0 p_vpwr_2 p_vp1_1
lassign $third  p_vp1_2 p_vpwr_3 p_vp2_1 p_vpwr_4 p_vp1_3
foreach column [list $p_vpwr_0 $p_vpwr_1 $p_vpwr_2 $p_vpwr_3 $p_vpwr_4] {
    supply $column 0.45 p
}
foreach column [list $p_vp1_0 $p_vp1_1 $p_vp1_2 $p_vp1_3] {
    mcon $column $y_vp1 h
}
foreach column [list $p_vp2_0 $p_vp2_1] {
    rect locali [expr {$column - 0.085}] $y_vp2 [expr {$column + 0.085}] $yp
    mcon $column $y_vp2 h
}

# VP1 runs on at y 0.50 under part of the strip. VN1 and VP2 cross to the
# far source strip and load the falling edge of X, and this branch gives the
# rising edge as much, which keeps rise and fall within 1.5% at every code.
rect locali [expr {$p_vp1_0 - 0.085}] $y_vn1 [expr {$p_vp1_0 + 0.085}] $yp
mcon $p_vp1_0 $y_vn1 h
rect metal1 [expr {$p_vp1_0 - 0.145}] 0.43 [expr {$p_vp1_0 + 16.8}] 0.57

# Code lanes: S3 right under its gates, S2 and S1 lower, S0 lowest. S1 and
# S0 rise to the levels that pass a tie column (0.925 to 1.445) before the
# second strip.
pgate_bar {*}[span $p_vp2_1 $p_vp1_3] 1.79
pgate_bar {*}[span $p_vp1_2 $p_vp2_1] 1.34
pgate_bar {*}[span $p_vp2_0 $p_vp1_1] 1.36
pgate_bar {*}[span $p_vp1_0 $p_vpwr_0] 1.00
pgate_bar {*}[span $p_vpwr_1 $p_vp2_0] 1.00
poly_path [list [expr {$p_vpwr_0 - $reach}] 1.00 [expr {$p_vpwr_1 + $reach}] 1.00]
set jog_s0 [expr {$tie_s1 - 0.265}]
set jog_s1 [expr {$jog_s0 + 0.36}]
set x_last $p_vp1_3
set step_s3 [expr {$x_last + 0.40}]
set step_s2 [expr {$step_s3 + 0.36}]
set step_s1 [expr {$step_s2 + 0.36}]

#-----------------------------------------------------------------------------
# Code pins
#-----------------------------------------------------------------------------

# S0, S1, S2 and S3 side by side. Nothing but VP2, VN1 and B1 passes the
# bank, in li1 above and below the strips. Each code line leaves its pin on
# a poly lane both ways, to the PMOS sources on the left and to its inverter
# on the right; the lanes keep their order and step round the contacts.
set vp2_in  [expr {$x_last + $pad_off}]
set vn1_in  [expr {$x_last + $pad_off}]
set b1_in   [expr {$vn1_in + $pad_off}]
set p0 [track [expr {max($step_s1 + 0.42, $b1_in + $pad_off)}]]
set p1 [expr {$p0 + $bank_pitch}]
set p2 [expr {$p1 + $bank_pitch}]
set p3 [expr {$p2 + $bank_pitch}]
set out_edge [expr {$p3 + $pad_off}]
set vn1_out  [expr {$out_edge + $pad_off}]

foreach {name x y} [list S0 $p0 1.34 S1 $p1 1.70 S2 $p2 1.79 S3 $p3 1.79] {
    pin $name $x $pin_low $pin_high
    polycon $x $y
}

# VP1 ends at the last PMOS column; VP2, VN1 and B1 pass under the strips
met1_path [list $p_vp2_0 $y_vp2 $vp2_in $y_vp2 $vp2_in $hop_high]
mcon $vp2_in $hop_high h
li1_path [list $vp2_in $hop_high $out_edge $hop_high]
mcon $out_edge $hop_high h
set vn1_up [expr {$n1 + 0.30}]
rect metal1 $vp1_clamp [expr {$y_vn1 - 0.115}] [expr {$vn1_up + 0.07}] [expr {$y_vn1 + 0.025}]
rect metal1 [expr {$vn1_up - 0.07}] [expr {$y_vn1 - 0.115}] [expr {$vn1_up + 0.07}] $y_vn1_pmos
met1_path [list $vn1_up $y_vn1_pmos $vn1_in $y_vn1_pmos $vn1_in $hop_low]
mcon $vn1_in $hop_low h
li1_path [list $vn1_in $hop_low $vn1_out $hop_low]
mcon $vn1_out $hop_low h
rect metal1 $far [expr {$y_b1 - 0.07}] $b1_in [expr {$y_b1 + 0.07}]
met1_path [list $b1_in $y_b1 $b1_in $hop_mid]
mcon $b1_in $hop_mid h
li1_path [list $b1_in $hop_mid $out_edge $hop_mid]
mcon $out_edge $hop_mid h
met1_path [list $out_edge $hop_mid $out_edge $y_b1]
rect metal1 $vp1_clamp [expr {$y_vp1 - 0.025}] $x_last [expr {$y_vp1 + 0.115}]

# code lanes from the sources to the pins and on
poly_path [list [expr {$p_vp2_0 - $reach}] 1.00 $jog_s0 1.00 $jog_s0 0.44 $p0 0.44]
poly_path [list [expr {$p_vp1_1 - $reach}] 1.36 $jog_s1 1.36 $jog_s1 0.89 \
                $step_s1 0.89 $step_s1 1.79 $p1 1.79]
poly_path [list [expr {$p_vp2_1 - $reach}] 1.34 $step_s2 1.34 $step_s2 2.15 $p2 2.15]
poly_path [list [expr {$p_vp1_3 - $reach}] 1.79 $step_s3 1.79 $step_s3 2.51 $p3 2.51]
lane_to_pad $p0 0.44 1.34
lane_to_pad $p1 1.79 0.98
lane_to_pad $p2 2.15 1.34
lane_to_pad $p3 2.51 1.79

#-----------------------------------------------------------------------------
# Code inverters
#-----------------------------------------------------------------------------

# The lanes of S0, S1 and S3 go up to met1 tracks, S2 runs on in poly to the
# first inverter
set up_s0 [expr {$vn1_out + $pad_off}]
set jog_s1b [expr {$up_s0 + 0.45}]
set up_s1 [expr {$jog_s1b + 0.09}]
set up_s3 [expr {$up_s1 + 0.50}]
poly_path [list $p0 0.44 $up_s0 0.44]
polycon $up_s0 0.44 h
li1_path [list $up_s0 0.44 $up_s0 $track_low]
mcon $up_s0 $track_low h
poly_path [list $p1 0.98 $jog_s1b 0.98 $jog_s1b 0.80 $up_s1 0.80]
polycon $up_s1 0.80 h
li1_path [list $up_s1 0.80 $up_s1 $track_mid]
mcon $up_s1 $track_mid h
poly_path [list $p3 1.79 $up_s3 1.79]
polycon $up_s3 1.79 h
mcon $up_s3 $track_high h

set x [tie_after [expr {$up_s3 + 0.05}]]
poly_path [list $p2 1.34 $x 1.34]
lassign [code_inverter 2 $x 1.34] - out2
set x [exchange $out2 $track_low 1.18 $hop_low]
lassign [code_inverter 0 $x 1.18] - out0
set x [exchange $out0 $track_mid 1.18 $track_high]
lassign [code_inverter 1 $x 1.18] - out1
set x [exchange $out1 $track_high 1.52 2.20]
lassign [code_inverter 3 $x 1.52] - out3

# met1 tracks across the inverters: each code line ends at the contact of
# its inverter, where the inverted code of the inverter before takes over
set drop0 [expr {$out2 + 0.34}]
set drop1 [expr {$out0 + 0.34}]
set drop3 [expr {$out1 + 0.34}]
rect metal1 $up_s0 [expr {$track_low - 0.07}] $drop0 [expr {$track_low + 0.07}]
rect metal1 $up_s1 [expr {$track_mid - 0.07}] $drop1 [expr {$track_mid + 0.07}]
rect metal1 $up_s3 [expr {$track_high - 0.07}] $drop3 [expr {$track_high + 0.07}]

#-----------------------------------------------------------------------------
# NMOS sources of both CSIs
#-----------------------------------------------------------------------------

# The inverted code comes down to poly lanes above the strip, SB3 lowest
set sb3_up [expr {$out3 + 0.40}]
set sb2_up [expr {$sb3_up + 0.55}]
set sb1_up [expr {$sb2_up + 0.55}]
set sb0_up [expr {$sb1_up + 0.50}]
rect metal1 [expr {$drop0 + 0.43}] [expr {$track_low - 0.07}] $sb2_up [expr {$track_low + 0.07}]
rect metal1 [expr {$drop1 + 0.43}] [expr {$track_mid - 0.07}] $sb0_up [expr {$track_mid + 0.07}]
rect metal1 [expr {$drop3 + 0.43}] [expr {$track_high - 0.07}] $sb1_up [expr {$track_high + 0.07}]
li1_path [list $out3 0.90 $sb3_up 0.90]
polycon $sb3_up 0.90 h
mcon $sb2_up $track_low h
li1_path [list $sb2_up $track_low $sb2_up 1.32]
polycon $sb2_up 1.32 h
mcon $sb1_up $track_high h
li1_path [list $sb1_up $track_high $sb1_up 1.74]
polycon $sb1_up 1.74 h
mcon $sb0_up $track_mid h
li1_path [list $sb0_up $track_mid $sb0_up 2.16]
polycon $sb0_up 2.16 h

# VN1 | S3 | VGND | S3 | VN2 | S2 | VGND | S2 | VN1 | tie | VN1 | S1 | VGND
# | S1 | VN2 | S0 | VGND | tie | VGND | S0 | VN1
set x [expr {$sb0_up + 0.43}]
lassign [strip nfet 0.42 $x $yn {MN1S3 0.60 MN2S3 0.60 MN2S2 1.20 MN1S2 1.20}] near_n
set tie_n [tie_after [expr {[lindex $near_n end] + 0.46}]]
lassign [strip nfet 0.42 $tie_n $yn {MN1S1 2.40 MN2S1 2.40 MN2S0 4.80}] mid_n
set x [tie_after [lindex $mid_n end]]
lassign [strip nfet 0.42 $x $yn {MN1S0 4.80}] far_n
lassign $near_n n_vn1_0 n_vgnd_0 n_vn2_0 n_vgnd_1 n_vn1_1
lassign $mid_n  n_vn1_2 n_vgnd_2 n_vn2_1 n_vgnd_3
lassign $far_n  n_vgnd_4 n_vn1_3
foreach column [list $n_vgnd_0 $n_vgnd_1 $n_vgnd_2 $n_vgnd_3 $n_vgnd_4] {
    supply $column 0.42 n
}
foreach column [list $n_vn1_0 $n_vn1_1 $n_vn1_2 $n_vn1_3] {
    rect locali [expr {$column - 0.085}] $yn [expr {$column + 0.085}] $y_vn1_nmos
    mcon $column $y_vn1_nmos h
}
mcon $n_vn1_0 $y_vn1 h
foreach column [list $n_vn2_0 $n_vn2_1] {
    mcon $column $y_vn1 h
}

# Inverted code lanes; SB1 and SB0 step down to the tie levels
set step_sb1 [expr {$n_vn1_1 + 0.37}]
set step_sb0 [expr {$step_sb1 + 0.36}]
ngate_bar {*}[span $n_vn1_0 $n_vn2_0] 0.90
ngate_bar {*}[span $n_vn2_0 $n_vn1_1] 1.32
ngate_bar {*}[span $n_vn1_2 $n_vn2_1] 1.00
ngate_bar {*}[span $n_vn2_1 $n_vgnd_3] 1.36
ngate_bar {*}[span $n_vgnd_4 $n_vn1_3] 1.36
poly_path [list $sb3_up 0.90 [expr {$n_vn1_0 + $reach}] 0.90]
poly_path [list $sb2_up 1.32 [expr {$n_vn2_0 + $reach}] 1.32]
poly_path [list $sb1_up 1.74 $step_sb1 1.74 $step_sb1 1.00 [expr {$n_vn1_2 + $reach}] 1.00]
poly_path [list $sb0_up 2.16 $step_sb0 2.16 $step_sb0 1.36 [expr {$n_vn2_1 + $reach}] 1.36]
poly_path [list [expr {$n_vgnd_3 - $reach}] 1.36 [expr {$n_vgnd_4 + $reach}] 1.36]

# rails across the inverters and the NMOS sources
# VN2 also runs high and in the middle of the strip, to match VP2
rect metal1 $vn1_out [expr {$y_vn1 - 0.115}] $n_vn1_0 [expr {$y_vn1 + 0.025}]
rect metal1 $n_vn1_0 [expr {$y_vn1_nmos - 0.07}] $n_vn1_3 [expr {$y_vn1_nmos + 0.07}]
set vp2_down [expr {$sb1_up + 0.36}]
met1_path [list $out_edge $y_vp2_inv $vp2_down $y_vp2_inv $vp2_down $y_vp2_nmos]

#-----------------------------------------------------------------------------
# IV2 with the clamps of CSI2, CSI2 switch
#-----------------------------------------------------------------------------

# B1 comes down from its met1 track to the driver's gates, and VP2 from
# above the NMOS sources to its level at the clamp and the switch
set b1_drop [expr {[tie_after $n_vn1_3] + 0.20}]
polycon $b1_drop 1.30
mcon $b1_drop $y_b1 h
rect metal1 $out_edge [expr {$y_b1 - 0.07}] $b1_drop [expr {$y_b1 + 0.07}]
met1_path [list $vp2_down $y_vp2_nmos $b1_drop $y_vp2_nmos $b1_drop $y_vp2]
lassign [driver V2 IV2 2 [expr {$b1_drop + 0.60}]] columns gates
lassign $columns vp2_clamp - - c1
rect poly [expr {$b1_drop - 0.135}] 1.225 [lindex $gates 0] 1.375

# CSI2 switch: VP2 | C1 | N2, with C1 along the channel from the driver to a
# poly contact before the switch
lassign [csi_switch 2 [expr {[lindex $columns end] + 0.80}] $c1 0.45] vp2 n2 gate
foreach column [list $vp2_clamp $vp2] {
    mcon $column $y_vp2 h
    rect locali [expr {$column - 0.085}] $y_vp2 [expr {$column + 0.085}] $yp
    mcon $column $y_vn1 h
}
met1_path [list $b1_drop $y_vp2 $vp2 $y_vp2]
rect metal1 $n_vn2_0 [expr {$y_vn1 - 0.115}] $vp2 [expr {$y_vn1 + 0.025}]

#-----------------------------------------------------------------------------
# Completion path on N2
#-----------------------------------------------------------------------------

set hold2 [completion_after 2 $gate $n2 $completion_sizes]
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
pin X $out 0.255 2.465
strips_alone

width [expr {$out + 0.69}]
