#-----------------------------------------------------------------------------
# dlcs1_1.tcl: layout recipe of the single-CSI delay cell
#-----------------------------------------------------------------------------

# Row levels (diffusion centres and channel lanes)
set yn      0.485
set yp      2.22
set ynr     0.55
set ypr     1.97
set lane_sb 0.97
set lane_s  1.66
set lane_a  1.30
set lane_n1 1.115
set yvn     0.50
set yvp     2.20

# Pin strips span the channel, four met1 tracks from 0.85 to 1.87
set pin_low  0.765
set pin_high 1.955

# Contact column centre to gate edge, and pin track to the nearest rail
# contact column, which keeps the rail contact clear of the router's via
set reach 0.145
set clear 0.43

#-----------------------------------------------------------------------------
# Sources and code inverters
#-----------------------------------------------------------------------------

# The S3 gate is too short to hold both the pin strip and the SB contact, so
# S3 gets its own column at the left edge, with a stub to its poly contact.
set s3 [track 0]
pin S3 $s3 0.425 2.295
rect locali $s3 [expr {$lane_s - 0.085}] [expr {$s3 + 0.385}] [expr {$lane_s + 0.085}]
polycon [expr {$s3 + 0.22}] $lane_s h
set x [expr {$s3 + $clear}]

set vp {}
set vn {}
foreach bit {3 2 1 0} length {0.60 1.20 2.40 4.80} {
    # S2 to S0 run their pin strips over the middle of the source gate
    if {$bit != 3} {
        set x [expr {[track [expr {$x + $reach + $length / 2}]] - $reach - $length / 2}]
    }
    lassign [strip pfet 0.45 $x $yp [list MP$bit $length MPI$bit 0.15]] columns gates
    strip nfet 0.42 $x $yn [list MN$bit $length MNI$bit 0.15]
    lassign $columns c0 c1 c2
    lassign $gates source inverter
    lappend vp $c0
    lappend vn $c0

    # S: inverter gate and PMOS source gate
    rect poly [expr {$inverter - 0.075}] 0.695 [expr {$inverter + 0.075}] 1.995
    if {$bit == 3} {
        rect poly [expr {$s3 + 0.055}] 1.52 [expr {$inverter + 0.075}] 1.87
        set sb $source
    } else {
        rect poly [expr {$source - $length / 2}] 1.52 [expr {$inverter + 0.075}] 1.87
        polycon $source $lane_s
        pin S$bit $source $pin_low $pin_high
        set sb [expr {$source + 0.42}]
    }

    # SB: inverter output to NMOS source gate
    polycon $sb $lane_sb h
    rect poly [expr {$source - $length / 2}] 0.695 [expr {$source + $length / 2}] $lane_sb
    rect locali [expr {$c2 - 0.085}] 0.6 [expr {$c2 + 0.085}] 2.0
    rect locali $sb [expr {$lane_sb - 0.085}] $c2 [expr {$lane_sb + 0.085}]

    # supply columns
    rect locali [expr {$c1 - 0.085}] 2.3 [expr {$c1 + 0.085}] 2.72
    rect locali [expr {$c1 - 0.085}] 0.0 [expr {$c1 + 0.085}] 0.5

    set x [expr {$c2 + 0.56}]
}

#-----------------------------------------------------------------------------
# Switch pair on A
#-----------------------------------------------------------------------------

set a [track [expr {$x - 0.56 + 0.34}]]
pin A $a $pin_low $pin_high
polycon $a $lane_a
set x [expr {$a + $clear}]

lassign [strip pfet 0.45 $x $yp {MPS 0.15}] columns gates
strip nfet 0.42 $x $yn {MNS 0.15}
lassign $columns c0 n1
set gate [lindex $gates 0]
lappend vp $c0
lappend vn $c0
rect poly [expr {$gate - 0.075}] 0.695 [expr {$gate + 0.075}] 1.995
rect poly [expr {$a - 0.135}] [expr {$lane_a - 0.165}] $gate [expr {$lane_a + 0.165}]
rect locali [expr {$n1 - 0.085}] 0.6 [expr {$n1 + 0.085}] 2.0

#-----------------------------------------------------------------------------
# Virtual rails
#-----------------------------------------------------------------------------

foreach column $vp { mcon $column $yvp h }
foreach column $vn { mcon $column $yvn h }
rail [lindex $vp 0] [lindex $vp end] [expr {$yvp - 0.115}] [expr {$yvp + 0.115}]
rail [lindex $vn 0] [lindex $vn end] [expr {$yvn - 0.115}] [expr {$yvn + 0.115}]

#-----------------------------------------------------------------------------
# Completion path on N1
#-----------------------------------------------------------------------------

set hold [completion_after C $gate $n1]
set node_track $dolay::complete::node_track

#-----------------------------------------------------------------------------
# Shunt capacitors and restoring inverter, all gates on N1
#-----------------------------------------------------------------------------

# output column on an x track
set x [expr {[track [expr {[dict get $hold contact] + 0.48 + 2 * $reach + 3.0 + 2 * $reach + 0.15}]] \
             - 2 * $reach - 3.0 - 2 * $reach - 0.15}]
lassign [strip pfet 0.95 $x $ypr {MCP 3.0 MPR 0.15}] columns gates
strip nfet 0.55 $x $ynr {MCN 3.0 MNR 0.15}
lassign $columns shunt supply output
lassign $gates cap gate
rect poly [expr {$cap - 1.5}] 0.825 [expr {$cap + 1.5}] 1.495
rect poly [expr {$gate - 0.075}] 0.825 [expr {$gate + 0.075}] 1.495
rect poly $cap 0.95 $gate 1.37
polycon $cap $lane_n1 h
mcon $cap $lane_n1
rect metal1 [expr {$cap - 0.115}] $lane_n1 [expr {$cap + 0.115}] [expr {$node_track + 0.145}]
rect metal1 [dict get $hold node] [expr {$node_track - 0.145}] [expr {$cap + 0.115}] \
            [expr {$node_track + 0.145}]
foreach column [list $shunt $supply] {
    rect locali [expr {$column - 0.085}] 1.8 [expr {$column + 0.085}] 2.72
    rect locali [expr {$column - 0.085}] 0.0 [expr {$column + 0.085}] 0.5
}
pin X $output $pin_low $pin_high

width [expr {$output + 0.69}]
