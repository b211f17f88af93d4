# SPILOC: the project's entry points.
#   make loop   the whole transistor loop at tt (bench loop), its figures and the lock plot
#   make osc    the oscillator bench at tt (tuning curves of all 16 bands, and their plot)
#   make test   the pytest cases, then the whole sign-off (signoff run signoff/spiloc.toml)
# Both set up the Python environment first (.venv, from requirements.txt).

SHELL := /bin/bash
VENV  := $(CURDIR)/.venv
PY    := $(VENV)/bin/python3
SYSPY ?= /usr/bin/python3
export PATH := $(VENV)/bin:$(PATH)
SIM   := build/signoff/spiloc.sim

.PHONY: setup loop osc test pytest signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSPY) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

loop: setup
	signoff sim signoff/spiloc.toml loop --corner tt
	cp $(SIM).loop/spec/loop/tt/lock_transient.png docs/loop_lock_tt.png

osc: setup
	signoff sim signoff/spiloc.toml osc --corner tt
	cp $(SIM).osc/spec/osc/tt/osc_tuning.png docs/osc_tuning_tt.png

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run signoff/spiloc.toml

test: pytest signoff

clean:
	rm -rf build
