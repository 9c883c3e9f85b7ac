#-----------------------------------------------------------------------------
# Makefile: cells, views and tests of dolay
#-----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS     := $(basename $(notdir $(wildcard cells/*.tcl)))

.PHONY: all cells views sweep block test clean

all: cells

cells: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: cells/%.tcl cells/%.cdl $(wildcard tcl/*.tcl) dolay.tcl
	DOLAY_CELLS=$* $(MAGIC) tcl/batch.tcl </dev/null >build/$*.build.log 2>&1 || \
		{ cat build/$*.build.log; exit 1; }

$(CELLS:%=build/lef/%.lef): | build

build:
	mkdir -p build

views: cells
	mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

# Every code of every drawn cell at tt and ss, on the extracted netlists
sweep: cells
	signoff extract signoff/dolay.toml $(CELLS)
	for cell in $(CELLS); do \
		echo 'lappend auto_path .; package require dolay' \
			"; if {[catch {dolay::sweep $$cell} message]} {puts stderr \$$message; exit 1}" | \
			tclsh || exit 1; \
	done

# Four-stage pipeline through ORFS on sky130hd: synthesis first, because the
# core is sized from its area
BLOCK_WORK    := $(CURDIR)/build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/pipeline/base
ORFS          := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
                 WORK_HOME=$(BLOCK_WORK)

block: cells
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(ORFS) synth
	tclsh block/steps.tcl plan $(BLOCK_WORK)/reports/sky130hd/pipeline/base/synth_stat.txt \
		$(BLOCK_WORK)/floorplan.mk
	$(ORFS)
	tclsh block/steps.tcl route $(BLOCK_WORK)/logs/sky130hd/pipeline/base/5_2_route.log
	SIGNOFF_DIR=$(BLOCK_WORK)/pins openroad -exit -no_init -threads 1 benches/pins.tcl > $(BLOCK_WORK)/pins.out
	BLOCK_ODB=$(BLOCK_RESULTS)/6_final.odb BLOCK_ACCESS=$(BLOCK_WORK)/access.txt \
		openroad -exit -no_init -threads 1 block/access.tcl
	tclsh block/steps.tcl access $(BLOCK_WORK)/pins/access.txt $(BLOCK_WORK)/access.txt
	openroad -exit -no_init -threads 1 benches/block.tcl

test:
	rm -rf build/lef build/gds build/mag
	$(MAKE) cells
	$(MAKE) block
	tclsh tests/all.tcl
	signoff run signoff/dolay.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
