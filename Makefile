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
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
MODEL_OSDI := build/model/sokbias_pixel.osdi

# The post steps of the benches call python3, which must be the one in the
# project's environment. KLayout's module stays with the system's Python.
KLAYOUT_PY := $(or $(PYTHON_EXE),$(shell command -v python3))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist venv typ corners mc budget robust delays test bright standin standin10 steps settle crossings extract tester sequencer flow falsedir plots signoff clean

all: netlist layout merged $(MODEL_OSDI)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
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

typ: all venv
	signoff sim $(CONFIG) direction --corner tt --at dset=0
	@grep -h '^pixel' build/signoff/sokbias.sim.direction/spec/direction/tt*/run.log
	@echo "results in build/signoff/sokbias.sim.direction"

corners: all venv
	signoff sim $(CONFIG) $(ROW_BENCH) $(REF_BENCH) --samples 0 --out build/signoff/corners
	@echo "results in build/signoff/corners/spec/table.md"

# SCHEMATIC=1 runs the drawn blocks from their schematics instead of their
# extracted layouts. Every sample runs at the sign-off's 20 ns maximum step
# and again at the 5 ns step of the stand-in, so that a sample that stops at
# one setting has a figure from the other. The master's leg spread runs
# twice, on its merged netlist and on Magic's finger-by-finger netlist
# (merged = ""), to show that the merge keeps the statistics.
MC_OUT := build/signoff/mc$(if $(SCHEMATIC),_schematic)

mc: all venv
	@status=0; \
	signoff sim $(CONFIG) mismatch testpin --samples $(SAMPLES) --seed $(SEED) --corner tt \
	    $(if $(SCHEMATIC),--schematic) --out $(MC_OUT) || status=$$?; \
	signoff sim $(STANDIN) mismatch --samples $(SAMPLES) --seed $(SEED) --corner tt --at tmax=5n \
	    $(if $(SCHEMATIC),--schematic) --out $(MC_OUT)_5ns || status=$$?; \
	signoff sim signoff/sokbias_master.toml master --samples $(SAMPLES) --seed $(SEED) --corner tt \
	    --out build/signoff/mc_legs_merged || status=$$?; \
	signoff sim signoff/sokbias_master.toml master -D merged= --samples $(SAMPLES) --seed $(SEED) --corner tt \
	    --out build/signoff/mc_legs_magic || status=$$?; \
	grep -H 'fall_sigma_pct\|fall_logic_sigma_pct' $(MC_OUT)/spec/mismatch/*/post.log $(MC_OUT)_5ns/spec/mismatch/*/post.log; \
	echo "results in $(MC_OUT)/spec/table.md and $(MC_OUT)_5ns/spec/table.md, recorded in doc/mismatch.rst"; \
	echo "leg spread of the master, merged fingers and Magic's netlist: build/signoff/mc_legs_merged and mc_legs_magic"; \
	exit $$status

# Mismatch budget by device group: the mismatch bench at tt, DSET 0 and 3,
# with the same seed, once with every device drawing mismatch and once for
# each group alone (scripts/budget.py writes the block netlists with mm_ok=0
# on every other device). Runs at the sign-off's 20 ns step; a sample that
# stops is left out of its group's variance and named in the table. Then
# scripts/mismatch_terms.py gives the spread that each device's area and
# the kit's coefficients lead to, for comparison.
BUDGET_OUT    := build/signoff/budget
BUDGET_GROUPS := all pd_pair ps_pair ps_leg f_cap f_inverter rest

budget: all venv
	@status=0; \
	for group in $(BUDGET_GROUPS); do \
	    rm -rf build/budget/$$group; \
	    python3 scripts/budget.py $$group --out build/budget/$$group > /dev/null || exit 1; \
	    signoff sim $(CONFIG) mismatch --samples $(SAMPLES) --seed $(SEED) --corner tt --at dset=0,3 \
	        -D netlist=build/budget/$$group/netlist -D merged=build/budget/$$group/merged \
	        $(JOBS_ARG) --out $(BUDGET_OUT)/$$group || status=$$?; \
	done; \
	python3 scripts/budget.py --table $(BUDGET_OUT) | tee $(BUDGET_OUT)/shares.txt || status=$$?; \
	python3 scripts/mismatch_terms.py --out build/budget/terms | tee $(BUDGET_OUT)/terms.txt || status=$$?; \
	echo "shares in $(BUDGET_OUT)/shares.txt, expected terms in $(BUDGET_OUT)/terms.txt, recorded in doc/mismatch.rst"; \
	exit $$status

# Stimuli of the row that no sign-off row uses, at tt: other light levels,
# light edges and sweep speeds on the direction bench, other light levels on
# the mismatch bench. Each group runs at the sign-off's 20 ns maximum step;
# a group in which any run stopped runs again at the 5 ns step of the
# stand-in, so that every run has a figure at one of the two. A run has
# stopped when its log says that ngspice aborted the transient or lacks
# the line that ngspice writes at the end of the run's control section; a
# run that completed with no response (no post.log, because a measure found
# no edge) has its figures in its log and is not run again.
ROBUST_OUT := build/signoff/robust
JOBS_ARG   := $(if $(JOBS),-j $(JOBS))

# $(call twostep,OUT,ARGS): ARGS at 20 ns into OUT_20n, and again at 5 ns
# into OUT_5n when a run of the first stopped; JOBS=N limits the cores
twostep = signoff sim $(CONFIG) $(2) --at tmax=20n $(JOBS_ARG) --out $(1)_20n || status=$$?; \
	if ls -d $(1)_20n/spec/*/*/ | while read d; do \
	    grep -q 'Simulation executed' $$d/run.log 2>/dev/null && ! grep -q 'simulation(s) aborted' $$d/run.log || echo $$d; \
	done | grep -q .; then \
	    signoff sim $(STANDIN) $(2) --at tmax=5n $(JOBS_ARG) --out $(1)_5n || status=$$?; \
	else rm -rf $(1)_5n; fi

ROBUST_GROUPS   := dim bright edge step mismatch
ROBUST_dim      := direction --corner tt --at dset=0,3 --at lit=30n,50n
ROBUST_bright   := direction --corner tt --at dset=0,3 --at lit=300n,1u
ROBUST_edge     := direction --corner tt --at dset=0,3 --at edge=3n,30n
ROBUST_step     := direction --corner tt --at dset=0,3 --at step=0.5u,2u
ROBUST_mismatch := mismatch --corner tt --samples 0 --at dset=0,3 --at lit=50n,300n
BRIGHT          := direction --at dset=0,3 --at lit=1u

# the five groups run side by side, each on JOBS cores (all cores if unset)
robust: all venv
	@mkdir -p $(ROBUST_OUT); rm -f $(ROBUST_OUT)/failed; \
	$(foreach g,$(ROBUST_GROUPS),( status=0; $(call twostep,$(ROBUST_OUT)/$(g),$(ROBUST_$(g))); \
	    [ $$status = 0 ] || echo $(g) >> $(ROBUST_OUT)/failed ) & ) wait; \
	grep -H '_pixels =\|null_lead_ns =\|t_window_ns =\|recovery_us =' $(ROBUST_OUT)/*/spec/direction/*/run.log; \
	grep -H 'fall_mean_us\|dir_pulses' $(ROBUST_OUT)/*/spec/mismatch/*/post.log; \
	echo "results in $(ROBUST_OUT)/*/spec/table.md, recorded in doc/robust.rst"; \
	! test -s $(ROBUST_OUT)/failed

# mean fall and rise delay of each of the four delay settings at every corner
delays: all venv
	@status=0; signoff sim $(CONFIG) mismatch --corner tt,ss_cold,ff_hot --at dset=0,1,2,3 --samples 0 \
	    --out build/signoff/delays || status=$$?; \
	grep -H '_mean_us' build/signoff/delays/spec/mismatch/*/post.log; exit $$status

bright: all venv
	@status=0; \
	$(call twostep,build/signoff/bright,$(BRIGHT)); \
	grep -H '_pixels =\|null_lead_ns =' build/signoff/bright_*/spec/direction/*/run.log; \
	echo "results in build/signoff/bright_*/spec/table.md, recorded in doc/bright_light.rst"; exit $$status

# The stand-in: every row bench of the row configuration, at every corner,
# delay setting and sample of its rows, again with a 5 ns maximum step in
# place of 20 ns and with tripled time-outs. It gives a figure to each run
# that stops in the sign-off, and the 5 ns runs are the reference against
# which the sign-off's 20 ns step is judged (design note 4.6).
STANDIN     := benches/standin/standin.toml
STANDIN_OUT := build/signoff/standin

standin: all venv
	signoff sim $(STANDIN) tester direction mismatch flicker supply model --at tmax=5n --out $(STANDIN_OUT)
	@echo "results in $(STANDIN_OUT)/spec/table.md, recorded in doc/open_rows.rst"

# The 10 ns stand-in, for a run that stops at both 20 ns and 5 ns. The
# direction and mismatch benches run whole at 5 ns, the reference, and at
# 10 ns, and scripts/steps.py judges every figure of the 10 ns runs against
# the reference; the runs that stop at both (STOPPED_BOTH, the tester at
# ss_cold, DSET 0) then take their figures at 10 ns. All of it is written
# to doc/standin_10ns.rst.
REF_OUT      := build/signoff/ref_5n
STEP10_OUT   := build/signoff/step_10n
TESTER10_OUT := build/signoff/tester_10n
STOPPED_BOTH ?= tester --corner ss_cold --at dset=0

standin10: all venv
	@status=0; \
	signoff sim $(STANDIN) direction mismatch --at tmax=5n --out $(REF_OUT) || status=$$?; \
	signoff sim $(STANDIN) direction mismatch --at tmax=10n --out $(STEP10_OUT) || status=$$?; \
	signoff sim $(STANDIN) $(STOPPED_BOTH) --at tmax=10n --out $(TESTER10_OUT) || status=$$?; \
	$(PYTHON) scripts/steps.py $(REF_OUT)/spec $(STEP10_OUT)/spec $(TESTER10_OUT)/spec \
	    --labels "5 ns,10 ns" --against "the 5 ns reference" --out doc/standin_10ns.rst || status=$$?; \
	exit $$status

# every figure of the stand-in beside the sign-off's, written to doc/standin.rst
# (STANDIN_SPECS may list several spec folders, when the stand-in ran a bench at a time)
SIGNOFF_SPEC  ?= build/signoff/sokbias/spec
STANDIN_SPECS ?= $(STANDIN_OUT)/spec

steps: venv
	$(PYTHON) scripts/steps.py $(SIGNOFF_SPEC) $(STANDIN_SPECS) --out doc/standin.rst

settle: all venv
	signoff sim $(CONFIG) settle --corner tt,ss_cold,ff_hot --out build/signoff/settle
	@echo "results in build/signoff/settle/spec/table.md, recorded in doc/datasheet.rst"

signoff: all venv
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
# Magic draws each block from its script in build/layout. The script also
# writes the centroids of its matched groups there. Magic writes rppd
# without EXTBlock, so scripts/extblock.py adds it to the GDS. Magic exits 0
# when a script fails, so the rule looks for its outputs.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := sokbias_ref sokbias_master sokbias_pixbias

.PHONY: layout

layout: $(LAYOUTS:%=build/layout/%.gds)
	@echo "layouts in build/layout"

build/layout/%.gds: layout/%.tcl layout/sokbias_draw.tcl scripts/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.centroids build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	    < /dev/null > $*.magic.log 2>&1
	@if grep -q "^Error\|^Failure\|I/O error" build/layout/$*.magic.log || [ ! -s $@ ]; then \
	    tail -5 build/layout/$*.magic.log; rm -f $@; exit 1; fi
	$(KLAYOUT_PY) scripts/extblock.py $@ || { rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Merged netlists of the drawn blocks
# ------------------------------------------------------------------------------
# The sign-off's extraction (Magic's, finger by finger, with merged = "" so
# that the block's configuration takes Magic's own netlist) goes to
# build/extracted; scripts/merge.py merges the parallel fingers of each
# device into one instance with m and leaves out the dummies. Every
# configuration simulates build/merged through its extracted key, and the
# block's sign-off matches it with the schematic and Magic's capacitance.

.PHONY: merged

merged: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds $(NETLIST)/%.spice scripts/merge.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* -D merged= --out build/signoff/extract_$* --to build/extracted
	python3 scripts/merge.py build/extracted/$*.spice --out $@

# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------
# The row configuration names the three layouts, so its benches simulate
# the extracted reference, master and pixel bias diodes.

extract: all venv
	signoff run signoff/sokbias_ref.toml
	signoff run signoff/sokbias_master.toml
	signoff run signoff/sokbias_pixbias.toml
	signoff sim $(CONFIG) $(ROW_BENCH) --samples 0 --out build/signoff/extract
	@echo "results in build/signoff/sokbias_ref, build/signoff/sokbias_master, build/signoff/sokbias_pixbias and build/signoff/extract/spec/table.md"

# ------------------------------------------------------------------------------
# Crossings of the ranges
# ------------------------------------------------------------------------------
# Each block's shortest bench at the corners that the sign-off corners do not
# reach, recorded in doc/crossings.rst.

crossings: all venv
	signoff sim benches/crossings/crossings.toml ref --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs \
	    --out build/signoff/crossings_ref
	signoff sim benches/crossings/crossings.toml master pixel --at dset=0,3 \
	    --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --out build/signoff/crossings_blocks
	@echo "results in build/signoff/crossings_ref/spec/table.md and build/signoff/crossings_blocks/spec/table.md"

# ------------------------------------------------------------------------------
# Delay model
# ------------------------------------------------------------------------------
# The row configuration loads the compiled model into every ngspice run.

$(MODEL_OSDI): model/sokbias_pixel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# false-direction rate of 1000 mismatched model rows at tt, on two cores
falsedir: all venv
	$(PYTHON) scripts/falsedir.py --rows 1000 --seed $(SEED) --jobs 2 --out build/falsedir
	@echo "results in build/falsedir, recorded in doc/datasheet.rst"

# ------------------------------------------------------------------------------
# Self-test sequencer
# ------------------------------------------------------------------------------
# Icarus testbench around a behavioural row, and the reset test.

sequencer:
	bash benches/sequencer.sh build/sequencer
	@echo "logs in build/sequencer"

# ------------------------------------------------------------------------------
# Sequencer layout
# ------------------------------------------------------------------------------
# The kit's OpenROAD flow on sokbias_seq, and a picture of the routed block.

FLOW_GDS := build/flow/results/ihp-sg13g2/sokbias_seq/base/6_final.gds

flow:
	bash flow/run.sh
	$(KLAYOUT_PY) scripts/layout_png.py $(FLOW_GDS) build/flow/sokbias_seq_layout.png
	@echo "results in build/flow, figures in build/flow/report.log, picture in build/flow/sokbias_seq_layout.png"

# ------------------------------------------------------------------------------
# Tester bench
# ------------------------------------------------------------------------------
# The production sequence of sokbias_seq in Icarus through d_cosim on the
# transistor row, at tt and DSET 0. The run takes about 40 minutes.

TESTER_OUT := build/signoff/tester

tester: all venv
	@status=0; signoff sim $(CONFIG) tester --corner tt --at dset=0 --out $(TESTER_OUT) || status=$$?; \
	grep -h '^tdo bits' $(TESTER_OUT)/spec/tester/tt*/run.log; \
	echo "run folder $$(ls -d $(TESTER_OUT)/spec/tester/tt*)"; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Drawn from the records of earlier runs, which this target does not make:
# make delays, the 20 ns half of make mc SEED=7 SAMPLES=30, make tester, and these three
# (the third gives mismatch samples 1 and 2 at tt, the draw of the sign-off; --samples takes 2 or more).
#   signoff sim signoff/sokbias.toml line --corner tt --at temp=0,27,70 --out build/signoff/line_temps
#   signoff sim signoff/sokbias.toml startup --corner ss_cold --out build/signoff/startup_ss
#   signoff sim signoff/sokbias.toml mismatch --corner tt --samples 2 --out build/signoff/sample1

PLOTS      ?= doc/plots
DELAY_RUNS ?= build/signoff/delays
LINE_RUN   ?= build/signoff/line_temps/spec/line
STEP_RUN   ?= build/signoff/sample1/spec/mismatch
MC_RUN     ?= build/signoff/mc

plots: venv $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON) scripts/plots.py delays $(PLOTS)/delay_dset.png \
	    "extracted core, no mismatch, mismatch bench (make delays)" $(DELAY_RUNS)
	$(PYTHON) scripts/plots.py line $(PLOTS)/iref_vdd.png \
	    "reference and master extracted, tt, line bench at 0, 27 and 70 C" $(wildcard $(LINE_RUN)/tt_temp_*)
	$(PYTHON) scripts/plots.py startup $(PLOTS)/startup_ss_cold.png \
	    "reference and master extracted, ss_cold, start-up bench, 1 us ramp" \
	    build/signoff/startup_ss/spec/startup/ss_cold
	$(PYTHON) scripts/plots.py spread $(PLOTS)/fall_spread.png \
	    "drawn blocks merged, tt, mismatch bench, make mc SEED=7 SAMPLES=30" $(MC_RUN)
	$(PYTHON) scripts/plots.py tester $(PLOTS)/tester_sequence.png \
	    "extracted core, tt, DSET 0, tester bench (sequencer in Icarus)" \
	    $(TESTER_OUT)/spec/tester/tt_dset_0.0/run.raw
	$(PYTHON) scripts/plots.py step $(STEP_RUN)/tt_dset_0_sample_1/run.raw \
	    $(PLOTS)/light_step_dset0.png "extracted core, tt, DSET 0, mismatch sample 1 of the row configuration"
	$(PYTHON) scripts/plots.py step $(STEP_RUN)/tt_dset_3_sample_1/run.raw \
	    $(PLOTS)/light_step_dset3.png "extracted core, tt, DSET 3, mismatch sample 1 of the row configuration"
	$(KLAYOUT_PY) scripts/layout_png.py build/layout/sokbias_ref.gds $(PLOTS)/sokbias_ref_layout.png
	$(KLAYOUT_PY) scripts/layout_png.py build/layout/sokbias_master.gds $(PLOTS)/sokbias_master_layout.png
	$(KLAYOUT_PY) scripts/layout_png.py build/layout/sokbias_pixbias.gds $(PLOTS)/sokbias_pixbias_layout.png --width 260

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: layout venv
	KLAYOUT_PY=$(KLAYOUT_PY) $(PYTHON) -m pytest -q tests

clean:
	rm -rf build
