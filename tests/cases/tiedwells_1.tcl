#-----------------------------------------------------------------------------
# tiedwells_1.tcl: tied inverters whose schematic keeps VPB and VNB
#-----------------------------------------------------------------------------

set yn   0.485
set yp   2.22
set lane 1.30

width 29.90
foreach x {0 9.66 19.32 29.44} { tie $x }

# Inverter with its gate at x and its input contact on the track 0.65 to
# 1.11 um left of it. Returns the input and drain columns.
proc inverter {name x} {
    variable yn
    variable yp
    variable lane
    mos MP$name pfet 0.42 0.15 $x $yp
    mos MN$name nfet 0.42 0.15 $x $yn
    set source [expr {$x - 0.22}]
    set drain  [expr {$x + 0.22}]
    set input  [track [expr {$x - 1.11}]]

    rect poly [expr {$x - 0.075}] 0.695 [expr {$x + 0.075}] 2.01
    rect poly $input [expr {$lane - 0.075}] $x [expr {$lane + 0.075}]
    polycon $input $lane

    rect locali [expr {$source - 0.085}] 0.0 [expr {$source + 0.085}] 0.5
    rect locali [expr {$source - 0.085}] 2.2 [expr {$source + 0.085}] 2.72
    rect locali [expr {$drain - 0.085}] 0.4 [expr {$drain + 0.085}] 2.3
    return [list $input $drain]
}

# The diffusion of the first two ends exactly the clearance short of the
# next tie column (0.365 um from gate centre to diffusion edge)
set reach [expr {$dolay::row::tie_clear + 0.365}]
lassign [inverter 1 [expr {9.66 - $reach}]] a n1
lassign [inverter 2 [expr {19.32 - $reach}]] in2 n2
lassign [inverter 3 24.39] in3 x

# lanes pass between the taps of the inner tie columns
rect locali $n1 [expr {$lane - 0.085}] $in2 [expr {$lane + 0.085}]
rect locali $n2 [expr {$lane - 0.085}] $in3 [expr {$lane + 0.085}]

pin A $a 0.765 1.955
pin X $x 0.765 1.955
