# haytank-clock
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/haytank.toml
LOOP_RUN := build/signoff/haytank.sim.loop/spec/loop/typical
VCO_RUN := build/signoff/haytank.sim.vco/spec/vco

.PHONY: test unit signoff lock behavioural vco clean

# Python packages that the benches and tests import
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# What CI runs
test: unit signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/installed
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Transistor loop at the typical corner, with its lock transient
lock: $(VENV)/installed
	$(SIM) loop --corner typical
	$(PYTHON) -m haytank.plots lock $(LOOP_RUN) doc/lock_transient.png

# Loop with a behavioural oscillator and dividers
behavioural: $(VENV)/installed
	signoff sim benches/behavioural.toml behavioural --corner typical

# Oscillator bench at the typical corner, both temperature ends, with its tuning curves
vco: $(VENV)/installed
	$(SIM) vco --corner typical --at temp=-40,125
	$(PYTHON) -m haytank.plots tuning $(VCO_RUN)/typical_temp_-40.0 $(VCO_RUN)/typical_temp_125.0 doc/tuning_curves.png

clean:
	rm -rf build
