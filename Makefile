# Capless LDO on IHP SG13G2
CONFIG := signoff/ldo.toml
CORE := signoff/core.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3

# The benches' post scripts run as python3, so the venv comes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHON_EXE

.PHONY: all sim venv gmid layout layout-picture lef test crossings results plots datasheet

# the whole LDO at the typical corner
all: sim

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: venv layout
	signoff sim $(CONFIG) function load_step loop_gain ground_current --corner $(CORNER)

gmid: venv
	$(PYTHON) gmid/gmid.py

# drawn core, GDS only in build/
layout:
	$(PYTHON_EXE) layout/core.py

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

# LEF abstract of the top cell: lef/ holds the committed copy, build/lef the fresh one that CI compares with it
LEF_CELL ?= ldo
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: layout
	$(MAKE) build/lef/$(LEF_CELL).lef
	mkdir -p lef
	cp build/lef/$(LEF_CELL).lef lef/$(LEF_CELL).lef

build/lef/%.lef: build/gds/%.gds cells/%.spice layout/lef.tcl layout/port_shapes.py
	@mkdir -p build/lef
	@rm -f $@
	LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1 \
		|| { tail -n 20 build/lef/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see build/lef/$*.log"; exit 1; }

build/gds/%.gds:
	@echo "$@ is missing, and make layout does not draw it"; exit 1

test: gmid layout
	$(PYTHON) -m pytest -q tests
	@echo "Open items and unmet figures (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE); core=$$?; signoff run $(CONFIG); ldo=$$?; [ $$core -eq 0 ] && [ $$ldo -eq 0 ]

# runs outside CI at the crossings of the specification's ranges
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,fs_hot,fs_cold_low,sf_hot_low,slow_cold_bcs,fast_hot_wcs,fast_hot_slow_ramp
crossings: venv layout
	signoff sim crossings/crossings.toml function load_step bias_startup error_amp_op --corner $(CROSSINGS)
	signoff sim crossings/crossings.toml startup loop_gain pass_op --corner $(CROSSINGS) --at iload=0.001,0.01

# the model alone from -20 to 110 C at the three corners, PTAT and fixed bias, outside CI
SWEEP_CORNERS := tt,slow_cold,fast_hot
SWEEP_TEMPS := -20,-7,6,19,27,32,45,58,71,84,97,110
SWEEP_RUN := build/signoff/model_sweep
SWEEP_SIM := signoff sim $(CONFIG) model_sweep_ptat model_sweep_fixed --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMPS) --out $(SWEEP_RUN)
# transistor points come from the last whole run in build/signoff/ldo, which records no commit
LDO_RUN_LABEL ?= signoff run --release, 74857ac

# A failed point must still reach the table as failed, so every step runs and the target fails after.
.PHONY: model-sweep
model-sweep: venv layout
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(SWEEP_SIM); sim=$$?; \
	$(PYTHON) model/sweep.py --run $(SWEEP_RUN)/spec --corners $(SWEEP_CORNERS) --temps=$(SWEEP_TEMPS) \
		--command "$(SWEEP_SIM)"; sweep=$$?; \
	$(PYTHON) model/sweep_plots.py --label "$(LDO_RUN_LABEL)"; plots=$$?; \
	[ $$sim -eq 0 ] && [ $$sweep -eq 0 ] && [ $$plots -eq 0 ]

results: venv
	$(PYTHON) scripts/results_table.py --readme

# runs behind the datasheet's table; report.json records neither the command nor the commit
LDO_RUN ?= signoff run --release signoff/ldo.toml
LDO_COMMIT ?= 74857ac
CORE_RUN ?= signoff run --release signoff/core.toml
CORE_COMMIT ?= 74857ac

datasheet: venv
	$(PYTHON) scripts/datasheet_table.py --write --run ldo="$(LDO_RUN)" --commit ldo=$(LDO_COMMIT) \
		--run core="$(CORE_RUN)" --commit core=$(CORE_COMMIT)

plots: gmid
	$(PYTHON) scripts/plots.py
	cp build/gmid/gmid_current_density.png doc/
