#-----------------------------------------------------------------------------
# bare_1.tcl: pin A labelled after its li1 strip is erased
#-----------------------------------------------------------------------------

width 2.76
mos MN1 nfet 0.42 0.15 1.0 0.485
pin A 0.23 0.765 1.955
pin X 2.07 0.765 1.955

# erase the strip of pin A, so its label is placed on no li1
box values 0.145um 0.765um 0.315um 1.955um
erase locali
