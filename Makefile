# ebcmlgates: `make` builds the venv, every cell and view; `make test` checks.
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
# Tests run many ngspice/klayout jobs; use every core the machine has.
JOBS ?= $(shell nproc)

.PHONY: all venv cells views refs test datasheet clean
all: venv refs views

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.stamp

# Copies the reference documents verbatim (with their index).
refs:
	mkdir -p docs/refs
	cp ../shared/refs/* docs/refs/

# Layout (build/gds), then LEF and Verilog into views/ (committed).
views: venv
	$(PY) -m ebcml build

datasheet: views
	$(PY) -m ebcml datasheet

test: all
	$(PY) -m pytest -v --durations=0 tests

clean:
	rm -rf build
