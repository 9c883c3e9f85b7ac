#-----------------------------------------------------------------------------
# leak_1.tcl: recipe that refuses variables left by an earlier build
#-----------------------------------------------------------------------------

if {[info exists vp] || [info exists x]} {
    error "a variable of an earlier recipe is still set"
}
width 2.76
mos MN1 nfet 0.42 0.15 1.0 0.485
pin A 0.23 0.765 1.955
pin X 2.07 0.765 1.955
