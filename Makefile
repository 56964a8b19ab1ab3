# haytank-clock
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
SIM := signoff sim signoff/haytank.toml
LOOP_RUN := build/signoff/haytank.sim.loop/spec/loop/typical
VCO_RUN := build/signoff/haytank.sim.vco/spec/vco

.PHONY: test unit signoff gds layout-plot area logic-layout pushing lock behavioural settle vco model rtl clean

# Python packages that the benches and tests import
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# What CI runs
test: unit rtl signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Drawn divider cells; a clean clone has no GDS
gds: $(VENV)/installed
	$(PYTHON) layout/divider.py build/gds

# Plot of the drawn cells, through the klayout module of the kit's Python
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds doc/divider_layout.png

# Control logic through the stock OpenROAD flow on sky130hd, then doc/logic_layout.png from its GDS
logic-layout: $(VENV)/installed
	$(PYTHON) -m haytank.flow_bench
	$(PYTHON_EXE) flow/plot.py build/flow/results/sky130hd/pll_logic/base/6_final.gds doc/logic_layout.png

# Block areas, the drawn divider from its GDS and the rest estimated from their devices
area: gds
	$(PYTHON) -m haytank.area

# Configurations side by side, each logged, then printed in turn
signoff: gds
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="$$name: %R s wall, %U s user, %S s sys"; \
	    { time signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } 2> build/logs/$$name.time ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; cat build/logs/$$name.time; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Transistor loop at the typical corner, with its lock transient
lock: $(VENV)/installed
	$(SIM) loop --corner typical
	$(PYTHON) -m haytank.plots lock $(LOOP_RUN) doc/lock_transient.png

# Loop with a behavioural oscillator and dividers
behavioural: $(VENV)/installed
	signoff sim benches/behavioural.toml behavioural --corner typical

# Transistor loop at the slow corner from vctrl 0.2 V below its lock point
settle: $(VENV)/installed
	signoff sim benches/settle.toml settle --corner slow

# Model bench at the typical corner, with its phase noise by source
model: $(VENV)/installed
	$(SIM) model --corner typical
	$(PYTHON) -m haytank.noise plot build/signoff/haytank.sim.model/spec/model/typical/noise doc/phase_noise.png

# Oscillator bench at the typical corner, both temperature ends, with its tuning curves
# The sim exits non-zero on the open Kvco and fine-step rows, so the plot goes on
vco: $(VENV)/installed
	-$(SIM) vco --corner typical --at temp=-40,125
	$(PYTHON) -m haytank.plots tuning $(VCO_RUN)/typical_temp_-40.0 $(VCO_RUN)/typical_temp_125.0 doc/tuning_curves.png

# Oscillator supply pushing at the operating band, vdd 5 % low and high
pushing: $(VENV)/installed
	for corner in typical slow fast; do signoff sim benches/pushing.toml pushing --corner $$corner || exit 1; done

# Lint and generic synthesis of the control logic
rtl:
	verilator --lint-only -Wall --top-module pll_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic; check -assert"

clean:
	rm -rf build
