#-----------------------------------------------------------------------------
# config.mk: ORFS settings of the pipeline block
#-----------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT      := $(abspath $(BLOCK_DIR)/..)
DOLAY     := $(basename $(notdir $(wildcard $(ROOT)/cells/*.tcl)))

export DESIGN_NAME     = pipeline
export DESIGN_NICKNAME = pipeline
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/pipeline.v $(DOLAY:%=$(ROOT)/cells/%.v)
export SDC_FILE      = $(BLOCK_DIR)/pipeline.sdc

# The dolay models would flatten into wires, so they enter as black boxes
export SYNTH_BLACKBOXES = $(DOLAY)
export ADDITIONAL_LEFS  = $(DOLAY:%=$(ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS   = $(DOLAY:%=$(ROOT)/build/gds/%.gds)
export DONT_USE_CELLS  += $(DOLAY)

# Core from the synthesised area, written by make block after synthesis
-include $(WORK_HOME)/floorplan.mk
export PLACE_DENSITY = 0.75

# Do-not-touch marks, lifted while pdngen connects the supplies
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/hold.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)/release.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/hold.tcl
export TAPCELL_TCL       = $(BLOCK_DIR)/tapcell.tcl

export OR_SEED = 1
