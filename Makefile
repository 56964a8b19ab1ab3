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

.PHONY: test unit signoff gds layout-plot area logic-layout pushing crossings range-loop power lock behavioural settle vco model rtl clean

# Python packages that the benches and tests import
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# What CI runs
test: unit rtl signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Drawn divider cells; a clean clone has no GDS, and every simulating target needs them
DRAWN := build/gds/div_cml.gds build/gds/cml_bias.gds

$(DRAWN) &: layout/divider.py $(VENV)/installed
	$(PYTHON) layout/divider.py build/gds

gds: $(DRAWN)

# Plot of the drawn cells, through the klayout module of the kit's Python
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds doc/divider_layout.png

# Control logic through the stock OpenROAD flow on sky130hd, then doc/logic_layout.png from its GDS
logic-layout: $(VENV)/installed
	$(PYTHON) -m haytank.flow_bench --gds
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
lock: gds
	$(SIM) loop --corner typical
	$(PYTHON) -m haytank.plots lock $(LOOP_RUN) doc/lock_transient.png

# Loop with a behavioural oscillator and dividers
behavioural: gds
	signoff sim benches/behavioural.toml behavioural --corner typical

# Transistor loop at the slow corner from vctrl 0.2 V below its lock point
settle: gds
	signoff sim benches/settle.toml settle --corner slow

# Model bench at the typical corner, with its phase noise by source
model: gds
	$(SIM) model --corner typical
	$(PYTHON) -m haytank.noise plot build/signoff/haytank.sim.model/spec/model/typical/noise doc/phase_noise.png

# Oscillator bench at the typical corner, both temperature ends, with its tuning curves
# The sim exits non-zero on the open Kvco and fine-step rows, so the plot goes on
vco: gds
	-$(SIM) vco --corner typical --at temp=-40,125
	$(PYTHON) -m haytank.plots tuning $(VCO_RUN)/typical_temp_-40.0 $(VCO_RUN)/typical_temp_125.0 doc/tuning_curves.png

# Oscillator supply pushing at the operating band, vdd 5 % low and high
pushing: gds
	for corner in typical slow fast; do signoff sim benches/pushing.toml pushing --corner $$corner || exit 1; done

# Transistor loop at 3.9 and 4.1 GHz, slow and fast corners, from the model's calibration codes
# Every run goes ahead when one fails, so its failure is recorded too
range-loop: gds
	-signoff sim benches/range.toml range_low --corner slow --out build/range/range_low_slow
	-signoff sim benches/range.toml range_high --corner slow --out build/range/range_high_slow
	-signoff sim benches/range.toml range_low --corner fast --out build/range/range_low_fast
	-signoff sim benches/range.toml range_high --corner fast --out build/range/range_high_fast

# Supply power of every block of the transistor loop at the three corners
power: gds
	signoff sim benches/power.toml power --corner typical --out build/power/typical
	signoff sim benches/power.toml power --corner slow --out build/power/slow
	signoff sim benches/power.toml power --corner fast --out build/power/fast

# Corner crossings, each with the temperature its benches run at
CROSSINGS := ss_cold:-40 ff_hot:125 tt_rc_high:27 tt_rc_low:27
CROSSINGS_DIR := build/crossings
# The crossings run side by side. Every command bench runs two ngspice
# processes, so within a crossing these go one at a time
CROSSING_COMMANDS := vco divider pump
# Single decks, two side by side. Their rows judged on mismatch samples run two
# fixed-seed samples, the fewest signoff sim takes, since every row of buffer,
# window and lockwindow has samples. The command benches run nominal alone.
CROSSING_DECKS := buffer lockflop pump_dc window lockwindow
crossing_run = /usr/bin/time -f "%U %S" -o $(CROSSINGS_DIR)/$$bench.$$corner.time \
  signoff sim benches/crossings.toml $$bench --corner $$corner --at temp=$$temp --samples $$samples -j 1 \
  --out $(CROSSINGS_DIR)/$$bench.$$corner > $(CROSSINGS_DIR)/$$bench.$$corner.log 2>&1; \
  echo $$? > $(CROSSINGS_DIR)/$$bench.$$corner.status

# Each block's shortest bench once at every crossing, outside sign-off, with one summary table
# The summary is written even when a row is missed, and the target then exits non-zero
crossings: gds
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	@for pair in $(CROSSINGS); do ( \
	  corner=$${pair%:*}; temp=$${pair#*:}; \
	  samples=0; for bench in $(CROSSING_COMMANDS); do \
	    echo "$$bench at $$corner, $$temp C"; $(crossing_run); \
	  done; \
	  samples=2; count=0; for bench in $(CROSSING_DECKS); do \
	    echo "$$bench at $$corner, $$temp C"; ( $(crossing_run) ) & \
	    count=$$((count + 1)); if [ $$((count % 2)) = 0 ]; then wait; fi; \
	  done; wait ) & \
	done; wait
	$(PYTHON) -m haytank.crossings $(CROSSINGS_DIR) \
	  --corners $(foreach pair,$(CROSSINGS),$(firstword $(subst :, ,$(pair)))) \
	  --benches $(CROSSING_COMMANDS) $(CROSSING_DECKS) --output $(CROSSINGS_DIR)/summary.md

# Lint and generic synthesis of the control logic
rtl:
	verilator --lint-only -Wall --top-module pll_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic; check -assert"

clean:
	rm -rf build
