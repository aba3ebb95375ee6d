# whisar build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
YOSYS ?= yosys
BUILD := build
CELLS := cap_array bp_switch tp_switch cap_hold cap_top comparator
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice) $(BUILD)/spice/sar_ctrl.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists sim check test signoff preflight clean

all: netlists

# Install the Python packages that the tests use
setup:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# Convert one input at the typical corner
SIM_INPUT ?= 127.5
sim: setup netlists layout
	signoff sim signoff/whisar.toml convert --corner tt --at vin_lsb=$(SIM_INPUT)

# Run the unit tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration whole
signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: netlists test signoff

netlists: preflight $(NETLISTS) benches/timepoints.inc

preflight:
	@$(PYTHON) -m whisar.preflight

# Type out the array schematic
xschem/cap_array.sch: xschem/gen_cap_array.py
	$(PYTHON) xschem/gen_cap_array.py > $@.tmp && mv $@.tmp $@

# Type out the solver's timepoint source
benches/timepoints.inc: whisar/timepoints.py
	$(PYTHON) -m whisar.timepoints > $@.tmp && mv $@.tmp $@

# Netlist one leaf cell
$(BUILD)/spice/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(BUILD)/spice $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) $(XSCHEM) -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# Synthesise the control logic to kit cells
$(BUILD)/spice/sar_ctrl.spice: rtl/sar_ctrl.sv flow/synth.sh flow/synth.ys whisar/kit_netlist.py
	bash flow/synth.sh

# Draw the capacitor array in Magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: $(BUILD)/layout/cap_array.gds
signoff: layout
$(BUILD)/layout/cap_array.gds: layout/cap_array.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "error: $@ was not written"; exit 1; }
