#-----------------------------------------------------------------------------
# pipeline.sdc: constraints of the self-timed pipeline
#-----------------------------------------------------------------------------

# The stages have no clock. Each request loop runs from a controller latch
# through the phase XNOR back to the latch enables, and its timing is set by
# the delay cells, not by STA, so the loops are cut at the XNOR to keep
# OpenSTA from breaking them at arbitrary pins.
set_disable_timing [get_cells -hierarchical *phase]

set_max_fanout     10   [current_design]
set_max_transition 1.5  [current_design]
set_load           0.01 [all_outputs]
