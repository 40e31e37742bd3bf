# Capless LDO on IHP SG13G2
PYTHON ?= python3
CONFIG := signoff/ldo.toml
CORNER ?= tt

.PHONY: all sim gmid test crossings results plots

# the whole LDO at the typical corner
all: sim

sim:
	signoff sim $(CONFIG) function load_step loop_gain ground_current --corner $(CORNER)

gmid:
	$(PYTHON) gmid/gmid.py

test: gmid
	$(PYTHON) -m pytest -q tests
	@echo "Open items and unmet figures (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# runs outside CI at the crossings of the specification's ranges
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,fs_hot,fs_cold_low,sf_hot_low,slow_cold_bcs,fast_hot_wcs,fast_hot_slow_ramp
crossings:
	signoff sim crossings/crossings.toml function load_step bias_startup error_amp_op --corner $(CROSSINGS)
	signoff sim crossings/crossings.toml startup loop_gain pass_op --corner $(CROSSINGS) --at iload=0.001,0.01

results:
	$(PYTHON) scripts/results_table.py --readme

plots: gmid
	$(PYTHON) scripts/plots.py
	cp build/gmid/gmid_current_density.png doc/
