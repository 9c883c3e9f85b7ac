#-----------------------------------------------------------------------------
# release.tcl: lift the marks so that pdngen connects supplies
#-----------------------------------------------------------------------------

# global_connect skips marked instances and leaves their supplies on no net
source [file join [file dirname [info script]] .. tcl block.tcl]
dolay::block::touch 0
