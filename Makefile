#-----------------------------------------------------------------------------
# Makefile: cells, views and tests of dolay
#-----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS     := $(basename $(notdir $(wildcard cells/*.tcl)))

.PHONY: all cells views sweep test clean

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

test:
	tclsh tests/all.tcl
	rm -rf build/lef build/gds build/mag
	$(MAKE) cells
	signoff run signoff/dolay.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
