# ------------------------------------------------------------------------------
# Makefile   build, simulation and test targets of sokbias
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST    := build/netlist
CONFIG     := signoff/sokbias.toml
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
ROW_BENCH  := direction mismatch flicker supply
REF_BENCH  := trim line startup testpin
SEED       ?= 7
SAMPLES    ?= 5
PYTHON     ?= python3

.PHONY: all schematics netlist typ corners mc test bright crossings extract tester signoff clean

all: netlist

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------
# The leaf schematics are written by the scripts in scripts/. Run this after
# editing a script and commit the schematics with it.

schematics:
	$(PYTHON) scripts/reference_cells.py cells
	$(PYTHON) scripts/master_cells.py cells
	$(PYTHON) scripts/pixel_cells.py cells

# Each cell gets its own xschem run, one after the other, because runs that
# start together can exit with no netlist.

netlist: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(NETLIST) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Row runs
# ------------------------------------------------------------------------------

typ: netlist
	signoff sim $(CONFIG) direction --corner tt --at dset=0
	@grep -h '^pixel' build/signoff/sokbias.sim.direction/spec/direction/tt*/run.log
	@echo "results in build/signoff/sokbias.sim.direction"

corners: netlist
	signoff sim $(CONFIG) $(ROW_BENCH) $(REF_BENCH) --samples 0 --out build/signoff/corners
	@echo "results in build/signoff/corners/spec/table.md"

mc: netlist
	signoff sim $(CONFIG) mismatch testpin --samples $(SAMPLES) --seed $(SEED) --corner tt --out build/signoff/mc
	@echo "results in build/signoff/mc/spec/table.md"

bright: netlist
	signoff sim $(CONFIG) direction --at dset=0,3 --at lit=1u --out build/signoff/bright
	@grep -h '_pixels =\|null_lead_ns =' build/signoff/bright/spec/direction/*/run.log
	@echo "results in build/signoff/bright/spec/table.md, recorded in doc/bright_light.rst"

signoff: netlist
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------

extract:
	@echo "make extract: the reference and master layouts are not drawn yet"; exit 1

tester:
	@echo "make tester: the self-test sequencer and its tester bench are not built yet"; exit 1

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
