# haytank-clock
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/haytank.toml
LOOP_RUN := build/signoff/haytank.sim.loop/spec/loop/typical

.PHONY: test unit signoff lock behavioural vco crossings clean

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Transistor loop at the typical corner, with its lock transient
lock:
	$(SIM) loop --corner typical
	$(PYTHON) -m haytank.plots lock $(LOOP_RUN) doc/lock_transient.png

# Loop with a behavioural oscillator and dividers
behavioural:
	signoff sim benches/behavioural.toml behavioural --corner typical

vco:
	$(SIM) vco --corner typical --at temp=-40
	$(SIM) vco --corner typical --at temp=125

clean:
	rm -rf build
