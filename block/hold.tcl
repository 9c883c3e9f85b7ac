#-----------------------------------------------------------------------------
# hold.tcl: do-not-touch marks on the dolay instances
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl block.tcl]
dolay::block::touch 1
