# Capless LDO on IHP SG13G2
PYTHON ?= python3
CONFIG := signoff/ldo.toml
CORNER ?= tt

.PHONY: all gmid test sim signoff

all: sim

sim:
	signoff sim $(CONFIG) function --corner $(CORNER)

gmid:
	$(PYTHON) gmid/gmid.py

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
