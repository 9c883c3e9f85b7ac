#-----------------------------------------------------------------------------
# tiedwells_1.tcl: tied inverters whose schematic keeps VPB and VNB
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] tied_1.tcl]
