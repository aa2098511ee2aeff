PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ota bias scnet latch lshift pgood
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/bitco_ctrl.sv rtl/bitco_clock_gate.sv
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff runs each bench's post step as python3 from PATH, so the venv goes first
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all netlist rtl synth flow model venv layout layout-png test logic selftest signoff sweeps crossings offset200 dcgain30 plots datasheet clean

all: netlist rtl synth model layout

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist
	xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

# PYTHON ENVIRONMENT
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/ctrl.vvp

build/ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# SYNTHESIS
# The controller on the kit's typical cells, written as a SPICE subcircuit for the transistor benches
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

synth: build/synth/bitco_ctrl.spice

build/synth/bitco_ctrl.spice: $(RTL) flow/synth.tcl flow/clock_gate_map.v flow/spice_netlist.py
	rm -rf build/synth && mkdir -p build/synth
	yosys -c flow/synth.tcl -- build/synth > build/synth/yosys.log 2>&1 || { tail -n 20 build/synth/yosys.log; exit 1; }
	python3 -m flow.spice_netlist build/synth/bitco_ctrl.json $(KIT_SPICE) $@

# FLOW
# The kit's stock flow on the controller, in a folder of its own; signoff's flow bench runs the same script
flow:
	bash flow/run.sh build/flow

# MODEL
model: build/model/bitco_ota.osdi

build/model/bitco_ota.osdi: model/bitco_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Magic carries on after an error in its script, so the log is searched for one.
layout: build/layout/ota.mag

build/layout/ota.mag: layout/ota.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl < /dev/null > ota.log 2>&1
	@if grep -i '^error' build/layout/ota.log; then rm -f $@; exit 1; fi

layout-png: layout venv
	$(PYTHON) -m measure.plots doc/img layout.png

# TESTS
test: all venv
	$(WITH_VENV) $(PYTHON) -m pytest -q tests

logic: rtl
	bash tb/run_logic.sh

# MAIN JOB
selftest: all venv
	$(WITH_VENV) signoff sim signoff/bitco.toml system --corner tt

signoff: all venv
	$(WITH_VENV) signoff run signoff/bitco.toml
	$(WITH_VENV) signoff run signoff/ota.toml

# LONGER SWEEPS
sweeps: crossings offset200 dcgain30

crossings: all venv
	$(WITH_VENV) $(PYTHON) -m measure.sweeps crossings doc/runs/crossings.md

offset200: all venv
	$(WITH_VENV) $(PYTHON) -m measure.sweeps offset200 doc/runs/offset200.md

dcgain30: all venv
	$(WITH_VENV) $(PYTHON) -m measure.sweeps dcgain30 doc/runs/dcgain-mismatch.md

plots: all venv
	for bench in system settle loop wake dcgain; do $(WITH_VENV) signoff sim signoff/bitco.toml $$bench --corner tt || exit 1; done
	$(WITH_VENV) $(PYTHON) -m measure.plots doc/img

# DATASHEET
# RUN names the sign-off run whose folders are given, for the datasheet's first line. It reaches
# the recipe through the environment, so that quotes and backticks in it stay text.
BITCO_RUN ?= build/signoff/bitco
OTA_RUN ?= build/signoff/ota
RUN ?= make signoff in this worktree
export RUN

datasheet: venv
	$(PYTHON) -m measure.datasheet doc/datasheet.md "$$RUN" bitco=$(BITCO_RUN) ota=$(OTA_RUN)

clean:
	rm -rf build
