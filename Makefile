# rosehip-ldo build: netlists from the xschem leaves, the sequencer for ngspice, tests and sign-off.
SHELL := /bin/bash

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias ea pass_stage divider step_sink gate_filter window_comp vout_mon
BUILD := build

NETLISTS := $(LEAVES:%=$(BUILD)/cells/%.spice)
COSIM := $(BUILD)/sim/sequencer.vvp

.PHONY: all setup netlists rtl model test signoff check top sweep-cap sweep-model plots characteristics clean

all: netlists rtl gds model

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

top: all
	signoff sim signoff/ldo.toml top --corner tt
	$(PYTHON) doc/plot_top.py

# LONGER SWEEPS, RECORDED IN doc/
CORES ?= 3

sweep-cap: all
	$(PYTHON) doc/capacitor_sweep.py $(CORES)

sweep-model: all
	$(PYTHON) doc/model_sweep.py $(CORES)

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
# The amplifier's layout is drawn by layout/ea.py with the kit's PCells; KLayout's Python module runs it.
# The pass stage's is drawn by layout/pass_stage.py; layout/straps.py reads its VIN and VOUT straps'
# resistance from that GDS into the subcircuit pass_straps (build/cells/pass_straps.spice), which
# cells/ldo_core.spice includes.
.PHONY: gds
gds: $(BUILD)/gds/ea.gds $(BUILD)/gds/pass_stage.gds $(BUILD)/cells/pass_straps.spice

$(BUILD)/gds/ea.gds: layout/ea.py layout/primitives.py
	@mkdir -p $(BUILD)/gds
	$${PYTHON_EXE:-python3} layout/ea.py $@

$(BUILD)/gds/pass_stage.gds: layout/pass_stage.py layout/primitives.py
	@mkdir -p $(BUILD)/gds
	$${PYTHON_EXE:-python3} layout/pass_stage.py $@

$(BUILD)/cells/pass_straps.spice: $(BUILD)/gds/pass_stage.gds layout/straps.py
	$(PYTHON) layout/straps.py $< --spice $@

# SEQUENCER LAYOUT
# The sequencer through the kit's stock OpenROAD flow in build/flow; flow/run.sh prints its figures, and
# signoff's flow bench runs the same script. flow-picture draws doc/sequencer_layout.png from its GDS.
.PHONY: flow flow-picture
flow:
	bash flow/run.sh

flow-picture:
	$${PYTHON_EXE:-python3} flow/picture.py
