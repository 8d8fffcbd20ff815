# ebcmlgates: `make` builds the venv, every cell and view; `make test` checks.
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
# Nothing is written to HOME: matplotlib's and KLayout's configuration live
# under build/ (pip keeps no cache: --no-cache-dir below).
export MPLCONFIGDIR := $(CURDIR)/build/home/matplotlib
export KLAYOUT_HOME := $(CURDIR)/build/home/klayout

.PHONY: all venv views update-views refs test datasheet mc liberty stage-report clean
all: venv refs views

# The pinned packages, then the project itself (pyproject.toml), editable
# (src/ebcml stays where it is), with the venv's own setuptools (pinned in
# requirements.txt): `python -m ebcml...` and the console commands
# (ebcml, ebcml-block, ...) then run with the venv alone, no PYTHONPATH.
# pip runs `rustc --version` for its user-agent string; the machine's rustc
# is rustup's proxy, which writes ~/.rustup: pip runs without cargo's bin
# folders on its PATH.
empty :=
PIP_PATH := $(subst $(empty) $(empty),:,$(filter-out %cargo/bin,$(subst :, ,$(PATH))))
PIP := PATH="$(PIP_PATH)" $(VENV)/bin/pip -q --disable-pip-version-check --no-cache-dir
$(VENV)/.stamp: requirements.txt pyproject.toml
	PATH="$(PIP_PATH)" $(PYTHON) -m venv $(VENV)
	$(PIP) install -r requirements.txt
	$(PIP) install --no-build-isolation --no-deps -e .
	touch $@
venv: $(VENV)/.stamp

# Copies the reference documents verbatim (with their index); a file that
# is already the same is not touched (make test writes nothing committed).
refs:
	mkdir -p docs/refs
	for f in ../shared/refs/*; do cmp -s "$$f" docs/refs/$${f##*/} || cp "$$f" docs/refs/; done

# Layout (build/gds), then every view (LEF, Verilog, Liberty, datasheet and
# comparison pages, headroom report) into build/views/; the committed ones
# are not touched (make test compares them with these).
views: venv
	$(PY) -m ebcml build

# Regenerates every view and writes it over the committed one (lib/, docs/,
# reports/): after a change to a writer, a cell or a committed JSON.
update-views: venv
	$(PY) -m ebcml update-views

datasheet: views
	$(PY) -m ebcml datasheet

# NLDM tables of every arc at typ, slow, fast from the extracted cells
# (reports/liberty_tables.json), then lib/ebcml_<corner>.lib.
liberty: views
	$(PY) -m ebcml liberty

# Monte Carlo offset of every logic cell, 200 samples, all cores
# (reports/mc.json, reports/mc.md).
# docs/datasheet.md shows the MC figures: re-written from the JSON files.
mc: views
	$(PY) -m ebcml mc

test: all
	$(PY) -m pytest -v --durations=0 tests

# Stage times of the whole test suite on two cores (the product's promise:
# under 60 minutes on a 2-core machine), kept in reports/stage_times.md.
stage-report: all
	taskset -c 0,1 $(PY) -m pytest -q tests
	cp build/reports/stage_times.md reports/stage_times.md

# Place and route of tests/cases/block_all.v (every cell) with OpenROAD, kit
# DRC/LVS and OpenSTA into build/block/block_all/; the picture of the
# signed-off block to docs/img/block_all.png.
.PHONY: block
block: views
	$(PY) -m ebcml.block tests/cases/block_all.v block_all docs/img/block_all.png --clock c_p,c_n

clean:
	rm -rf build

# ngspice on the extracted PRBS7 demonstrator: highest clock at which typ and
# slow still match the model (all cores; reports/prbs7_spice.md, docs/img/).
.PHONY: prbs-sweep
prbs-sweep: views
	$(PY) -m ebcml prbs-sweep
	$(PY) -m ebcml prbs-eye

# The PRBS7 demonstrator through the block flow and OpenSTA with the
# differential clock at its highest typ clock (reports/prbs7_block.md,
# docs/img/prbs7_block.png).
.PHONY: prbs-block
prbs-block: views
	$(PY) -m ebcml.block.prbs_report
