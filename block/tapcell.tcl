#-----------------------------------------------------------------------------
# tapcell.tcl: wide cells, platform taps and taps beside the wide cells
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl block.tcl]

# The platform's pattern leaves no gap for a cell wider than its tap pitch,
# so such cells are placed first and tapcell leaves out the taps they cover
dolay::block::place_wide
source $::env(PLATFORM_DIR)/tapcell.tcl

# tapcell adds no tap beside a placed cell
dolay::block::add_taps $::env(TAP_CELL_NAME)
