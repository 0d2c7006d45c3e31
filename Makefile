# Ortap: `make` builds every cell and view under build/, `make test` runs every check.
# Needs $PDK_ROOT (ihp-sg13g2), g++, cmake, Boost headers, python3 (3.11) and KLayout's
# Python ($PYTHON_EXE) for the kit's run_drc.py.
SHELL := /bin/bash
PYTHON3 ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
ORTAP   := build/bin/ortap
KLPY    ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
NPROC   := $(shell nproc)
SRC     := $(wildcard app/*.cpp rules/*.[ch]pp solve/*.[ch]pp generate/*.[ch]pp) CMakeLists.txt
CELLS   := $(wildcard cells/*.cell cells/*.cdl) cells/row.spec

.PHONY: all test rules clean update bench
# Everything is built under build/; the committed copies in lib/ and docs/ are compared with it
# by `make test` and refreshed only by `make update`.
all: build/row.json build/docs/cells.md build/pex/.done build/lib/.done build/docs/datasheets/.done

$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(ORTAP): $(SRC) $(VENV)/.done
	cmake -S . -B build/cmake -DPYTHON=$(abspath $(PY)) -DCMAKE_BUILD_TYPE=Release > build/cmake.log
	cmake --build build/cmake -j $(NPROC)

# One run writes every cell's GDS, the solver models and the row description.
build/row.json: $(ORTAP) $(CELLS)
	$(ORTAP) build --cells cells --out build

build/docs/cells.md: build/row.json tools/cells_table.py $(wildcard cells/*.cdl)
	mkdir -p build/docs
	$(PY) tools/cells_table.py build/row.json cells > $@.tmp && mv $@.tmp $@

# Extraction with klayout-pex in its own Python 3.12 venv (Magic where kpex fails).
build/kpex-venv/.done: characterize/install_kpex.sh
	characterize/install_kpex.sh
	touch $@

build/pex/.done: build/kpex-venv/.done build/row.json characterize/extract.py $(wildcard cells/*.cdl)
	$(PYTHON3) characterize/extract.py --gds-dir build/gds --cdl-dir cells --out build/pex
	touch $@

# Characterisation: ngspice on the extracted netlists, four corners, Liberty and datasheets.
CHAR_SRC := $(wildcard characterize/*.py)
build/lib/.done: build/pex/.done $(CHAR_SRC) $(wildcard cells/*.cdl)
	$(PY) characterize/char.py --out build/lib
	touch $@

build/docs/datasheets/.done: build/lib/.done
	$(PY) characterize/datasheets.py --results build/char/results.json --out build/docs/datasheets
	touch $@

# Refresh the committed views from build/ (then commit them).
update: all
	cp build/lef/hvx.lef build/lef/hvx_tech.lef lib/
	cp build/lib/*.lib lib/
	cp build/row_template.md docs/row_template.md
	cp build/docs/cells.md docs/cells.md
	mkdir -p docs/datasheets && cp build/docs/datasheets/*.md docs/datasheets/

# Time characterising the whole library at all corners from nothing (no cache).
bench: build/pex/.done
	rm -rf build/char/bench
	/usr/bin/time -f "characterisation, all cells, all corners: %e s wall" \
	  $(PY) characterize/char.py --out build/char/bench/lib --work build/char/bench --no-cache

rules: $(ORTAP)
	$(ORTAP) rules

test: all
	KLPY=$(KLPY) $(PY) checks/ci_steps.py
	@$(PY) checks/print_damage_table.py build/damage
	@$(PY) checks/print_not_met.py

# The OpenROAD block (flow/): make flow, make flow-signoff.
include flow/flow.mk

clean:
	rm -rf build
