# whisar build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
YOSYS ?= yosys
BUILD := build
CELLS := cap_array bp_bank tp_switch cap_hold cap_top comparator
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice) $(BUILD)/spice/sar_ctrl.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists sim check test signoff preflight clean

all: netlists

# Install the Python packages that the tests and benches use
setup:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy

# Convert one input at the typical corner
# --samples 0 leaves out the mismatch samples of codes_mismatch, which also
# feeds on the convert bench.
SIM_INPUT ?= 127.5
SIM_JOBS ?= 1
SIM_OUT := $(BUILD)/sim
sim: setup netlists layout
	@echo "sim: one conversion of $(SIM_INPUT) LSB at tt, on transistors and in the model"
	@echo "sim: about 1 to 2 minutes on one core; the logs grow in $(SIM_OUT)/spec/convert"
	signoff sim signoff/whisar.toml convert --corner tt --at vin_lsb=$(SIM_INPUT) --samples 0 -j $(SIM_JOBS) --out $(SIM_OUT)

# Run the unit tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration whole, side by side
# whisar.toml takes longest, so it starts first. Every exit status is
# collected, and any failure fails the target.
SIGNOFF_ORDER := signoff/whisar.toml $(filter-out signoff/whisar.toml,$(CONFIGS))
signoff: netlists
	$(PYTHON) -m whisar.signoff_all $(SIGNOFF_ORDER)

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

# Draw each block in Magic, one script a block
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
.PHONY: layout
layout: $(LAYOUTS)
signoff: layout
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "error: $@ was not written"; exit 1; }

# Crossings and mismatch sweep, outside CI
CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSING_INPUTS := 1.5,127.5,128.5,254.5
MISMATCH_INPUTS := 1.5,16.5,31.5,47.5,63.5,64.5,95.5,112.5,127.5,128.5,143.5,160.5,191.5,192.5,223.5,254.5
OVERRANGE_SIDES := -1,1
VREF_SOURCES := 1,100
STEP_RAILS := --at step_ohms=50 --at direction=-1,1 --at idle=0,1 --at until_done=0 --at step_delay_us=-0.75
SWEEP_JOBS ?= 6

# Run one signoff sim and judge its printout
# signoff sim exits 1 for a missed row, a row not measured or a failed post,
# but 0 when a bench without rows fails in ngspice, so the printout decides.
# A run line without figures, a row not measured that signoff/pending does not
# list, or a missing last line fails the target. A missed row is kept in
# FOLDER.txt and values.csv and fails nothing.
# Arguments: out folder, bench names joined by |, signoff sim arguments, and
# the rows that the sweep leaves unmeasured on purpose, separated by spaces.
define run_sweep
	@mkdir -p $(dir $(1))
	@echo "signoff sim $(3) -j $(SWEEP_JOBS) --out $(1)"
	@set -o pipefail; signoff sim $(3) -j $(SWEEP_JOBS) --out $(1) 2>&1 | tee $(1).txt; \
	status=$$?; \
	test $$status -le 1 || { echo "error: signoff sim exited with $$status"; exit 1; }; \
	tail -n 1 $(1).txt | grep -q '^Not a sign-off' || { echo "error: $(1).txt does not end in a verdict line"; exit 1; }; \
	awk -v benches='$(2)' '$$0 ~ "^(" benches ") [^:]*: " { \
	  runs++; line = $$0; sub(/^[^:]*: /, ""); count = split($$0, items, ", "); \
	  for (position = 1; position <= count; position++) if (items[position] !~ /^[A-Za-z_0-9]+=/) { print "error: failed run: " line; failed++; break } } \
	  END { if (!runs) print "error: no run line"; exit (failed || !runs) }' $(1).txt || exit 1; \
	for row in $$(sed -n 's/^row \([^,]*\), not measured.*/\1/p' $(1).txt); do \
	  case " $(4) " in *" $$row "*) echo "$(1): $$row is not measured by this sweep"; continue;; esac; \
	  grep -q "^whisar:spec:$$row " signoff/pending || { echo "error: row $$row was not measured"; exit 1; }; \
	done; \
	echo "$(1): every run gave its figures"
endef

.PHONY: crossings mismatch steps
crossings: netlists layout
	$(call run_sweep,$(BUILD)/crossings/ss_cold_1v98/offset,offset,$(CROSSINGS_CONFIG) offset --corner ss_cold --at vdd=1.98 --at vref_ohms=$(VREF_SOURCES) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_cold_1v98/noise,noise,$(CROSSINGS_CONFIG) noise --corner ss_cold --at vdd=1.98 --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_cold_1v98/convert,convert,$(CROSSINGS_CONFIG) convert --corner ss_cold --at vdd=1.98 --at vin_lsb=$(CROSSING_INPUTS) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_cold_1v98/step,step,$(CROSSINGS_CONFIG) step --corner ss_cold --at vdd=1.98 $(STEP_RAILS) --samples 0,step_code window_code trial_code)
	$(call run_sweep,$(BUILD)/crossings/ff_hot_1v62/offset,offset,$(CROSSINGS_CONFIG) offset --corner ff_hot --at vdd=1.62 --at vref_ohms=$(VREF_SOURCES) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_hot_1v62/noise,noise,$(CROSSINGS_CONFIG) noise --corner ff_hot --at vdd=1.62 --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_hot_1v62/convert,convert,$(CROSSINGS_CONFIG) convert --corner ff_hot --at vdd=1.62 --at vin_lsb=$(CROSSING_INPUTS) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_hot_1v62/step,step,$(CROSSINGS_CONFIG) step --corner ff_hot --at vdd=1.62 $(STEP_RAILS) --samples 0,step_code window_code trial_code)
	$(call run_sweep,$(BUILD)/crossings/ff_rc_high/offset,offset,$(CROSSINGS_CONFIG) offset --corner ff_rc_high --at vref_ohms=$(VREF_SOURCES) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_rc_high/noise,noise,$(CROSSINGS_CONFIG) noise --corner ff_rc_high --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_rc_high/convert,convert,$(CROSSINGS_CONFIG) convert --corner ff_rc_high --at vin_lsb=$(CROSSING_INPUTS) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ff_rc_high/step,step,$(CROSSINGS_CONFIG) step --corner ff_rc_high $(STEP_RAILS) --samples 0,step_code window_code trial_code)
	$(call run_sweep,$(BUILD)/crossings/ss_rc_low/offset,offset,$(CROSSINGS_CONFIG) offset --corner ss_rc_low --at vref_ohms=$(VREF_SOURCES) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_rc_low/noise,noise,$(CROSSINGS_CONFIG) noise --corner ss_rc_low --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_rc_low/convert,convert,$(CROSSINGS_CONFIG) convert --corner ss_rc_low --at vin_lsb=$(CROSSING_INPUTS) --samples 0)
	$(call run_sweep,$(BUILD)/crossings/ss_rc_low/step,step,$(CROSSINGS_CONFIG) step --corner ss_rc_low $(STEP_RAILS) --samples 0,step_code window_code trial_code)
	$(call run_sweep,$(BUILD)/crossings/overrange,overrange,$(CROSSINGS_CONFIG) overrange --corner tt --at side=$(OVERRANGE_SIDES) --at next_lsb=127.5 --samples 0)

# The nominal runs of the same rows come along with the samples
mismatch: netlists layout
	$(call run_sweep,$(BUILD)/mismatch/ss_cold,convert,signoff/whisar.toml convert --corner ss_cold --at vin_lsb=$(MISMATCH_INPUTS) --samples 3)
	$(call run_sweep,$(BUILD)/mismatch/ff_hot,convert,signoff/whisar.toml convert --corner ff_hot --at vin_lsb=$(MISMATCH_INPUTS) --samples 3)

# A step at every half clock of the second conversion, from its R0 on
# The times sit between clock edges, so no step lands on a sampling edge.
STEP_TIMES := 0.25,0.75,1.25,1.75,2.25,2.75,3.25,3.75,4.25,4.75,5.25,5.75,6.25,6.75,7.25,7.75,8.25,8.75,9.25,9.75
STEP_SWEEP := --at direction=-1,1 --at idle=0 --at step_delay_us=$(STEP_TIMES) --at until_done=1 --samples 0
steps: netlists layout
	$(call run_sweep,$(BUILD)/steps/ff_hot_50,step,signoff/whisar.toml step --corner ff_hot --at step_ohms=50 $(STEP_SWEEP),window_code trial_code)
	$(call run_sweep,$(BUILD)/steps/tt_10k,step,signoff/whisar.toml step --corner tt --at step_ohms=10000 $(STEP_SWEEP),window_code trial_code)

# Plain ngspice decks of the convert bench, one a corner
# The old decks are removed first, so a corner that is not written again
# cannot pass on a stale deck.
DECK_CORNERS := tt,ss_cold,ff_hot
DECK_JOBS ?= 3
.PHONY: decks
decks: netlists layout
	rm -rf $(BUILD)/decks
	@mkdir -p $(BUILD)/decks
	@set -o pipefail; signoff sim sweeps/decks.toml decks --corner $(DECK_CORNERS) --samples 0 -j $(DECK_JOBS) \
	  --out $(BUILD)/decks/runs 2>&1 | tee $(BUILD)/decks/runs.txt
	@for corner in $$(echo $(DECK_CORNERS) | tr , ' '); do \
	  grep -q "^decks $$corner: .*decks_written=1" $(BUILD)/decks/runs.txt || { echo "error: no deck was written at $$corner"; exit 1; }; \
	  for file in convert.sp header.spice cells.spice .spiceinit $$(sed -n 's/^\.include //p' $(BUILD)/decks/$$corner/convert.sp); do \
	    test -s $(BUILD)/decks/$$corner/$$file || { echo "error: $(BUILD)/decks/$$corner/$$file is missing"; exit 1; }; \
	  done; \
	  echo "decks: $(BUILD)/decks/$$corner/convert.sp"; \
	done
