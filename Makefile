# rosehip-ldo build: netlists from the xschem leaves, the sequencer for ngspice, tests and sign-off.
SHELL := /bin/bash

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias ea pass_stage divider step_sink gate_filter window_comp vout_mon
BUILD := build

NETLISTS := $(LEAVES:%=$(BUILD)/cells/%.spice)
COSIM := $(BUILD)/sim/sequencer.vvp

.PHONY: all setup netlists rtl model test signoff check top seeds sweep-cap sweep-model plots characteristics clean

all: netlists rtl gds merged model

netlists: $(NETLISTS)

rtl: $(COSIM)

# NETLISTS
# xschem wants a writable ~/.xschem; it writes a leaf's .subckt line as a comment, restored here.
$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	cd cells && xschem -q -x -n -s --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(BUILD)/cells -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/cells/$*.raw.spice > $@
	grep -q '^\.subckt $* ' $@
	rm $(BUILD)/cells/$*.raw.spice

# SEQUENCER FOR D_COSIM
$(COSIM): rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $@ $^

# THE LOOP'S MODEL
# OpenVAF compiles the Verilog-A into an OSDI library for ngspice; model/fit.py (the model bench)
# fits its parameters at each corner.
MODEL := $(BUILD)/model/ldo_loop.osdi

model: $(MODEL)

$(MODEL): model/ldo_loop.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# SET-UP
# The EDA tools (ngspice 45 with d_cosim, Icarus 13, xschem, Magic, Netgen, OpenVAF, Yosys, OpenROAD and
# its flow in FLOW_HOME, signoff) come with the machine.
TOOLS := ngspice iverilog vvp xschem signoff patch magic netgen openvaf yosys openroad
APT_PACKAGES := patch
PIP_PACKAGES := pytest matplotlib klayout numpy scipy

setup:
	@missing=""; for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	$(PYTHON) -m pip install -q $(PIP_PACKAGES)
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: PDK_ROOT holds no ihp-sg13g2"; exit 1; }
	@mkdir -p $(HOME)/.xschem

test: all
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration in signoff/ but the locked limits that they include.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The tests, then the whole sign-off; the pending list is printed whatever the verdict.
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# THE REGULATOR'S MAIN JOB AT TT
# Two runs of the top bench side by side: the 1 uF part (start-up, regulation, a passing test) and
# the out-of-window 40 nF part (a failing test, ended early), from signoff/ldo.toml's rows
# regulation_typical and testmode_fails_bad_cap; doc/plot_top.py draws doc/top_tt.png from them.
top: all
	$(PYTHON) benches/top_set.py $(BUILD)/top_short.toml regulation_typical testmode_fails_bad_cap
	signoff sim $(BUILD)/top_short.toml top --corner tt -j 2 --out $(BUILD)/signoff/top_short
	$(PYTHON) doc/plot_top.py

# LONGER SWEEPS, RECORDED IN doc/
CORES ?= 3

sweep-cap: all
	$(PYTHON) doc/capacitor_sweep.py $(CORES)

sweep-model: all
	$(PYTHON) doc/model_sweep.py $(CORES)

# The out-of-window part under mismatch (signoff/ldo.toml's row bad_cap_mismatch_fails) over more
# draws: SAMPLES samples at each of the three corners for each of the fixed SEEDS, each draw in its
# own folder; doc/seed_run.py writes every sample's verdict, misses too, into doc/seed_run.md.
SEEDS := 2 3 4
SAMPLES := 5

seeds: all
	$(PYTHON) benches/top_set.py $(BUILD)/top_seeds.toml bad_cap_mismatch_fails
	@mkdir -p $(BUILD)/signoff
	for seed in $(SEEDS); do \
	  signoff sim $(BUILD)/top_seeds.toml top --samples $(SAMPLES) --seed $$seed -j $(CORES) \
	    --out $(BUILD)/signoff/seeds/$$seed > $(BUILD)/signoff/seeds_$$seed.log 2>&1; \
	  echo "seed $$seed: signoff sim exit $$?" >> $(BUILD)/signoff/seeds_$$seed.log; \
	done
	$(PYTHON) doc/seed_run.py $(SAMPLES) $(SEEDS)

# The datasheet's curves (doc/curve_*.png) from the runs that `make check` leaves in
# build/signoff/ldo; the script stops with a message where a run it needs is missing.
plots:
	$(PYTHON) doc/plot_curves.py

# The datasheet's electrical characteristics (doc/characteristics.md) from the run that `make check`
# leaves in build/signoff/ldo and build/signoff/ea; RUN_NAME says which run it was, for instance
# make characteristics RUN_NAME="clean-clone CI of 2f1dbaf". The script stops with a message on a
# missing or garbled file, or a row that the configurations do not hold.
characteristics:
	$(PYTHON) doc/characteristics.py --ea-root $(BUILD)/signoff/ea $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

clean:
	rm -rf $(BUILD)

# LAYOUT
# The amplifier's, the pass stage's, the window comparator's and the gate filter's layouts are drawn
# by layout/ea.py, layout/pass_stage.py, layout/window_comp.py and layout/gate_filter.py with the
# kit's PCells; KLayout's Python module runs them. layout/straps.py reads the pass stage's VIN and
# VOUT straps' resistance from its GDS into the subcircuit pass_straps
# (build/cells/pass_straps.spice), which cells/ldo_core.spice includes.
.PHONY: gds merged pictures
gds: $(BUILD)/gds/ea.gds $(BUILD)/gds/pass_stage.gds $(BUILD)/cells/pass_straps.spice \
	$(BUILD)/gds/window_comp.gds $(BUILD)/gds/gate_filter.gds

$(BUILD)/gds/%.gds: layout/%.py layout/primitives.py
	@mkdir -p $(BUILD)/gds
	$${PYTHON_EXE:-python3} layout/$*.py $@

$(BUILD)/cells/pass_straps.spice: $(BUILD)/gds/pass_stage.gds layout/straps.py
	$(PYTHON) layout/straps.py $< --spice $@

# doc/CELL_layout.png for each drawn leaf that the README shows (layout/picture.py)
pictures: gds
	for cell in ea pass_stage window_comp; do $${PYTHON_EXE:-python3} layout/picture.py $$cell || exit 1; done

# The core's benches simulate each drawn leaf as Magic extracts it (`signoff extract`, one MOS
# instance a finger) with its parallel fingers merged into one device each (layout/merge_fingers.py);
# the leaf's own configuration signs it off on Magic's netlist as it is.
MERGED := ea pass_stage window_comp
merged: $(MERGED:%=$(BUILD)/merged/%.spice)

# Magic's netlist comes from a configuration of the cell alone (build/extract/), with no `extracted`
# key: signoff/window_comp.toml names the merged netlist, which does not exist before this rule.
$(BUILD)/merged/%.spice: $(BUILD)/gds/%.gds $(BUILD)/cells/%.spice layout/merge_fingers.py
	@mkdir -p $(BUILD)/extract
	printf 'kind = "analog"\nkit = "ihp-sg13g2"\n\n[[cell]]\nname = "%s"\nlayout = "%s"\nschematic = "%s"\n' \
	  $* $(BUILD)/gds/$*.gds $(BUILD)/cells/$*.spice > $(BUILD)/extract/$*.toml
	signoff extract $(BUILD)/extract/$*.toml $*
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# SEQUENCER LAYOUT
# The sequencer through the kit's stock OpenROAD flow in build/flow; flow/run.sh prints its figures, and
# signoff's flow bench runs the same script. flow-picture draws doc/sequencer_layout.png from its GDS.
.PHONY: flow flow-picture
flow:
	bash flow/run.sh

flow-picture:
	$${PYTHON_EXE:-python3} flow/picture.py
