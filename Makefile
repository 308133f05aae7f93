IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG := signoff/hoardcount.toml
SWEEPS := sweeps/hoardcount_sweeps.toml
LOGIC_BUILD := build/logic
LOGIC_SOURCES := logic/hc_ctrl_cosim.sv logic/hc_ctrl.sv
VENV := build/venv

# the benches run python3 from PATH, so every target sees the venv first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv logic layout test unit signoff count trip levels device clean

all: venv logic

# measurement package and its test runner, in a venv of the clone
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# logic for ngspice d_cosim
logic: $(LOGIC_BUILD)/hc_ctrl_cosim.vvp

$(LOGIC_BUILD)/hc_ctrl_cosim.vvp: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s hc_ctrl_cosim -o $@ $(LOGIC_SOURCES)

# drawn blocks, each from its klayout script
LAYOUTS := build/layout/hc_rc_out.gds build/layout/hc_holder.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit_cells.py
	klayout -zz -r $<

# measurement package tests, then the whole sign-off run
test: venv logic unit signoff

unit: venv logic
	python3 -m pytest -q tests

signoff: venv logic
	$(SIGNOFF) run $(CONFIG)

# the channel at typical, with its logic, and what it counted
count: venv logic
	$(SIGNOFF) sim $(CONFIG) count --corner tt

# comparator trip points over the threshold range, codes 0, 4 and 7
trip: venv
	$(SIGNOFF) sim $(SWEEPS) trip --corner tt
	$(SIGNOFF) sim $(SWEEPS) trip --corner slow_cold
	$(SIGNOFF) sim $(SWEEPS) trip --corner fast_hot

# level plan and device figures behind the sizing (doc/levels.md, doc/device.md)
levels: venv
	$(SIGNOFF) sim $(SWEEPS) levels --corner tt
	$(SIGNOFF) sim $(SWEEPS) levels --corner slow_cold
	$(SIGNOFF) sim $(SWEEPS) levels --corner fast_hot

device: venv
	$(SIGNOFF) sim $(SWEEPS) device --corner tt
	$(SIGNOFF) sim $(SWEEPS) device --corner slow_cold
	$(SIGNOFF) sim $(SWEEPS) device --corner fast_hot

clean:
	rm -rf build
