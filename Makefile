# Capless LDO on IHP SG13G2
CONFIG := signoff/ldo.toml
CORE := signoff/core.toml
TOP := signoff/top.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3

# The benches' post scripts run as python3, so the venv comes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHON_EXE

.PHONY: all sim venv gmid layout layout-picture lef test crossings results plots datasheet release ctrl ctrl-flow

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
	$(PYTHON_EXE) layout/draw.py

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
	$(MAKE) build/lef/ldo.lef
	$(PYTHON) -m pytest -q tests
	@echo "Open items and unmet figures (signoff/pending):"
	@cat signoff/pending
	@# core first; then ldo on every core with top on two beside it, which leaves ldo all of them
	@# once top ends. Their reports go outside the project, since ldo's fault runs copy the
	@# project tree while top is running.
	out=$$(mktemp -d); \
	signoff run $(CORE) --out $$out/core; core=$$?; \
	signoff run $(CONFIG) -j $$(nproc) --out $$out/ldo > $$out/ldo.log 2>&1 & ldo_pid=$$!; \
	signoff run $(TOP) -j 2 --out $$out/top > $$out/top.log 2>&1; top=$$?; \
	wait $$ldo_pid; ldo=$$?; \
	cat $$out/ldo.log $$out/top.log; echo "Reports in $$out"; \
	[ $$core -eq 0 ] && [ $$ldo -eq 0 ] && [ $$top -eq 0 ]

# ldo_ctrl: its Icarus testbench and reset test, and the stock OpenROAD flow into build/ctrl_flow
ctrl:
	sh benches/icarus.sh ctrl_bench failures benches/ctrl_bench.sv benches/regulator_model.sv rtl/ldo_ctrl.sv
	sh benches/icarus.sh ctrl_reset unknown_outputs benches/ctrl_reset.sv rtl/ldo_ctrl.sv
	sh benches/ctrl_outputs.sh

ctrl-flow:
	sh flow/ctrl_flow.sh

# runs outside CI at the crossings of the specification's ranges
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,fs_hot,fs_cold_low,sf_hot_low,slow_cold_bcs,fast_hot_wcs,fast_hot_slow_ramp
# dvdd 1.08 V with vdd 1.98 V and dvdd 1.32 V with vdd 1.62 V, at slow and fast process; the
# logic supply comes first by default, and dvdd_start brings it during or after vdd's ramp
LOGIC_CROSSINGS := slow_logic_low,fast_logic_low,slow_logic_high,fast_logic_high
crossings: venv layout
	signoff sim crossings/crossings.toml function load_step bias_startup error_amp_op --corner $(CROSSINGS)
	signoff sim crossings/crossings.toml startup loop_gain pass_op --corner $(CROSSINGS) --at iload=0.001,0.01
	signoff sim crossings/crossings.toml power_down rewake dvdd_loss code_change level_shift level_shift_nodvdd \
		--corner $(LOGIC_CROSSINGS) --out build/signoff/crossings_logic
	signoff sim crossings/crossings.toml wakeup --corner $(LOGIC_CROSSINGS) --at code=0,3 --at iload=0.0001,0.01 \
		--out build/signoff/crossings_wakeup
	signoff sim crossings/crossings.toml startup function --corner $(LOGIC_CROSSINGS) --at dvdd_start=5e-6,15e-6 \
		--out build/signoff/crossings_dvdd_late
	signoff sim crossings/crossings.toml modes_function --corner $(LOGIC_CROSSINGS) --out build/signoff/crossings_modes

# the model alone from -20 to 110 C at the three corners, PTAT and fixed bias, outside CI
SWEEP_CORNERS := tt,slow_cold,fast_hot
SWEEP_TEMPS := -20,-7,6,19,27,32,45,58,71,84,97,110
SWEEP_CODES := 0,1,2,3
SWEEP_RUN := build/signoff/model_sweep
SWEEP_JOBS ?= $(shell nproc)
# PTAT bias at every load-range code; the fixed bias is the comparison at code 3 alone. Each
# signoff sim empties its own folder, so the two have one each.
SWEEP_PTAT := signoff sim $(CONFIG) model_sweep_ptat --corner $(SWEEP_CORNERS) --at code=$(SWEEP_CODES) \
	--at temp=$(SWEEP_TEMPS) -j $(SWEEP_JOBS) --out $(SWEEP_RUN)/ptat
SWEEP_FIXED := signoff sim $(CONFIG) model_sweep_fixed --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMPS) \
	-j $(SWEEP_JOBS) --out $(SWEEP_RUN)/fixed
# transistor points come from the last release run in build/signoff/ldo, named by its record
LDO_RUN_LABEL = $(shell python3 scripts/release.py --describe ldo)

# A failed point must still reach the table as failed, so every step runs and the target fails after.
.PHONY: model-sweep
model-sweep: venv layout
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(SWEEP_PTAT); ptat=$$?; \
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(SWEEP_FIXED); fixed=$$?; \
	$(PYTHON) model/sweep.py --run $(SWEEP_RUN)/ptat/spec --run $(SWEEP_RUN)/fixed/spec \
		--corners $(SWEEP_CORNERS) --temps=$(SWEEP_TEMPS) --codes $(SWEEP_CODES) \
		--command "$(SWEEP_PTAT); $(SWEEP_FIXED)"; sweep=$$?; \
	label="$(LDO_RUN_LABEL)"; [ -n "$$label" ] && $(PYTHON) model/sweep_plots.py --label "$$label"; plots=$$?; \
	[ $$ptat -eq 0 ] && [ $$fixed -eq 0 ] && [ $$sweep -eq 0 ] && [ $$plots -eq 0 ]

# worst phase margin with the extracted devices' overlap capacitance put back, outside CI
.PHONY: overlap
overlap: venv layout
	$(PYTHON) scripts/overlap.py

results: venv
	$(PYTHON) scripts/results_table.py --readme

# A release run writes build/signoff/NAME/record.toml with its command, commit, verdict and
# wall time; results, datasheet and plots name their run from it. OPEN=1 records a plain run
# instead, for a configuration whose open items still stand in signoff/pending.
release: venv layout
	python3 scripts/release.py $(if $(OPEN),--open) $(CONFIG)

datasheet: venv
	$(PYTHON) scripts/datasheet_table.py --write

plots: gmid
	$(PYTHON) scripts/plots.py
	cp build/gmid/gmid_current_density.png doc/
