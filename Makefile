IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG := signoff/hoardcount.toml
SWEEPS := sweeps/hoardcount_sweeps.toml
LOGIC_BUILD := build/logic
LOGIC_SOURCES := logic/hc_ctrl_cosim.sv logic/hc_ctrl.sv
VENV := build/venv

# the kit and the flow scripts, from the environment or the machine's paths that CI also falls back to
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

# the benches run python3 from PATH, so every target sees the venv first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv plot-venv logic logic-bench model layout flow test unit signoff count trip levels device quiet-window trim-temperature crossings gain-mismatch power-blocks leakage wakeup-mismatch plots clean

all: venv logic model

# measurement package and its test runner, in a venv of the clone
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the same venv with matplotlib, for make plots
plot-venv: $(VENV)/plot-installed

$(VENV)/plot-installed: $(VENV)/installed
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# logic for ngspice d_cosim
logic: $(LOGIC_BUILD)/hc_ctrl_cosim.vvp

$(LOGIC_BUILD)/hc_ctrl_cosim.vvp: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s hc_ctrl_cosim -o $@ $(LOGIC_SOURCES)

# Icarus testbench and reset test of hc_ctrl, the same run as the sign-off's logic bench
logic-bench: venv
	mkdir -p build/logic-bench
	SIGNOFF_DIR=build/logic-bench python3 benches/logic.py

# chain model for the model benches, loaded through [spice] osdi
model: build/model/hc_chain.osdi

build/model/hc_chain.osdi: model/hc_chain.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn blocks, each from its klayout script
LAYOUTS := build/layout/hc_rc_out.gds build/layout/hc_holder.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit_cells.py
	klayout -zz -r $<

# hc_ctrl through the OpenROAD flow into build/flow, with its slack, violations and area
flow: venv
	python3 benches/flow.py build

# measurement package tests, then the whole sign-off run
test: venv logic unit signoff

unit: venv logic
	python3 -m pytest -q tests

# every configuration in signoff/, the channel first; a failure stops nothing, but fails the target
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: venv logic model layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the channel at typical, with its logic, and what it counted
# the configuration loads the chain model, so count builds it too
count: venv logic layout model
	$(SIGNOFF) sim $(CONFIG) count --corner tt

# comparator trip points over the threshold range, codes 0, 4 and 7
trip: venv
	$(SIGNOFF) sim $(SWEEPS) trip --corner tt --schematic
	$(SIGNOFF) sim $(SWEEPS) trip --corner slow_cold --schematic
	$(SIGNOFF) sim $(SWEEPS) trip --corner fast_hot --schematic

# level plan and device figures behind the sizing (doc/levels.md, doc/device.md)
levels: venv
	for corner in tt slow_cold fast_hot slow_hot fast_cold; do $(SIGNOFF) sim $(SWEEPS) levels --corner $$corner --schematic || exit 1; done

device: venv
	$(SIGNOFF) sim $(SWEEPS) device --corner tt --schematic
	$(SIGNOFF) sim $(SWEEPS) device --corner slow_cold --schematic
	$(SIGNOFF) sim $(SWEEPS) device --corner fast_hot --schematic

# QUIET window edges and the holder's offset in both modes, 30 mismatch samples (doc/quiet_window.md)
quiet-window: venv
	$(SIGNOFF) sim $(SWEEPS) holder_window --corner tt --samples 30 --schematic
	$(SIGNOFF) sim $(SWEEPS) holder_window --corner slow_cold --samples 30 --schematic
	$(SIGNOFF) sim $(SWEEPS) holder_window --corner fast_hot --samples 30 --schematic

# thresholds trimmed at 27 C, then read at -40 and 105 C, 30 mismatch samples (doc/trim_temperature.md)
trim-temperature: venv
	$(SIGNOFF) sim $(SWEEPS) trim_temperature --corner tt --samples 30 --schematic

# peak gain over 30 fixed-seed mismatch samples at fast_cold (doc/gain_mismatch.md)
gain-mismatch: venv layout
	$(SIGNOFF) sim $(SWEEPS) gain_mismatch --corner fast_cold --samples 30 --schematic

# supply power of each block in the active mode at the five corners (doc/power_blocks.md)
power-blocks: venv
	for corner in tt slow_cold fast_hot slow_hot fast_cold; do $(SIGNOFF) sim $(SWEEPS) power_blocks --corner $$corner --schematic || exit 1; done

# gain, undershoot after one pulse and quiet wake-up at four detector leakages, drawn blocks extracted (doc/leakage.md)
# wakeup_quiet runs its two equilibria at once, so it gets one worker to stay within three cores
# the table is written even when a run fails, and the target then fails with it
LEAKAGE := build/leakage
LEAKAGE_POINTS := --corner tt,slow_cold,fast_hot --at detector_leak=0,1e-9,4e-9,10e-9 --samples 0

leakage: venv logic layout
	status=0; \
	$(SIGNOFF) sim $(SWEEPS) gain undershoot $(LEAKAGE_POINTS) -j 3 --out $(LEAKAGE)/pulses || status=1; \
	$(SIGNOFF) sim $(SWEEPS) wakeup_quiet $(LEAKAGE_POINTS) -j 1 --out $(LEAKAGE)/wakeup || status=1; \
	python3 doc/leakage.py $(LEAKAGE) && exit $$status

# quiet wake-up in 30 mismatch samples at the five corners, drawn blocks extracted (doc/wakeup_mismatch.md)
# the table is written even when a sample fails, and the target then fails with it
WAKEUP_MISMATCH := build/wakeup-mismatch

wakeup-mismatch: venv logic layout model
	status=0; \
	$(SIGNOFF) sim $(CONFIG) wakeup_quiet --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --samples 30 -j 4 \
	  --out $(WAKEUP_MISMATCH) || status=1; \
	python3 doc/wakeup_mismatch.py $(WAKEUP_MISMATCH) && exit $$status

# short bench of each block at the crossings of the ranges that the five corners miss (doc/crossings.md)
CROSSINGS := sweeps/hoardcount_crossings.toml
CROSSING_CORNERS := sf_cold_low fs_hot_high fast_hot_low slow_cold_high slow_hot_bcs fast_cold_wcs
CROSSING_BENCHES := bias stability holder_loop holder_window handback noise gain trip

crossings: venv layout
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0; done; done

# datasheet curves in doc/plots, each from its own run in build/plots (doc/plots/README.md)
# the layouts are drawn without the kit's KLAYOUT_PATH, as the committed pictures were, because it hides the device labels
PLOTS := build/plots
PLOT_CONFIG := sweeps/hoardcount_plots.toml
PLOT_CORNERS := tt,slow_cold,fast_hot,slow_hot,fast_cold

plots: plot-venv logic model layout
	$(SIGNOFF) sim $(CONFIG) gain --corner $(PLOT_CORNERS) -j 2 --out $(PLOTS)/gain
	$(SIGNOFF) sim $(CONFIG) noise --corner tt -j 1 --out $(PLOTS)/noise
	$(SIGNOFF) sim $(CONFIG) holder_loop --corner tt -j 1 --out $(PLOTS)/holder_loop
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $(PLOTS)/model
	$(SIGNOFF) sim $(PLOT_CONFIG) model_rates --corner tt,slow_hot -j 1 --out $(PLOTS)/model_rates
	$(SIGNOFF) sim $(PLOT_CONFIG) wakeup_quiet --corner tt,slow_hot -j 1 --out $(PLOTS)/wakeup_quiet
	python3 doc/plots/make_plots.py $(PLOTS)
	env -u KLAYOUT_PATH klayout -zz -r doc/plots/layout_png.py

clean:
	rm -rf build
