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

.PHONY: all test rules clean
all: build/row.json docs/row_template.md docs/cells.md lib/hvx.lef lib/hvx_tech.lef build/pex/.done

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

lib/%.lef: build/row.json
	mkdir -p lib && cp build/lef/$*.lef $@

docs/row_template.md: build/row.json
	cp build/row_template.md $@

docs/cells.md: build/row.json tools/cells_table.py $(wildcard cells/*.cdl)
	$(PY) tools/cells_table.py build/row.json cells > $@.tmp && mv $@.tmp $@

# Extraction with klayout-pex in its own Python 3.12 venv (Magic where kpex fails).
build/kpex-venv/.done: characterize/install_kpex.sh
	characterize/install_kpex.sh
	touch $@

build/pex/.done: build/kpex-venv/.done build/row.json characterize/extract.py $(wildcard cells/*.cdl)
	$(PYTHON3) characterize/extract.py --gds-dir build/gds --cdl-dir cells --out build/pex
	touch $@

rules: $(ORTAP)
	$(ORTAP) rules

test: all
	KLPY=$(KLPY) $(PY) checks/ci_steps.py
	@$(PY) checks/print_damage_table.py build/damage

clean:
	rm -rf build
