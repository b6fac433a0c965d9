# INTERPRETERS: python3.11 and python3.12 from PATH when they start with an empty HOME, which
# a pyenv shim may not, else the paths below. make PY311=... PY312=... chooses others.
interpreter = $(or $(shell env HOME= python$(1) -c 'import sys; print(sys.executable)' 2>/dev/null),$(2))
PY311 ?= $(call interpreter,3.11,/root/.pyenv/versions/3.11.7/bin/python)
PY312 ?= $(call interpreter,3.12,/root/.pyenv/versions/3.12.1/bin/python)
VENV := .venv
VENV_PEX := .venv-pex
PYTHON := $(VENV)/bin/python
WUCML := $(PYTHON) -m wucml.cli
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

VIEWS := cdl lef verilog

.PHONY: all setup build demo liberty char views check-views test pytest sticks signoff clean

all: setup build demo

# VENVS
setup: $(VENV)/.done $(VENV_PEX)/.done

$(VENV)/.done: requirements.txt requirements-build.txt pyproject.toml
	rm -rf $(VENV)
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements-build.txt
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps --no-build-isolation -e .
	touch $@

$(VENV_PEX)/.done: requirements-pex.txt
	rm -rf $(VENV_PEX)
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install --quiet --no-deps -r requirements-pex.txt
	touch $@

# CELLS
build: $(VENV)/.done
	$(WUCML) build all

# DEMONSTRATOR: tiled, routed by OpenROAD and merged under build/demo/
demo: build
	$(WUCML) demo cml_demo1

# LIBERTY: signoff extract, then our own ngspice runs at tt and ss into build/lib
liberty: build
	$(PYTHON) -m wucml.char.liberty

# EVERYDAY CHARACTERISATION: klayout-pex netlist, own benches
char: build
	$(WUCML) char cml_buf --corners tt,ss

# Committed copies of the small views, the libraries and the template note. The cells are
# characterised untimed first, then built again with specify delays from the new libraries.
views: $(VENV)/.done
	$(WUCML) build all --untimed
	$(PYTHON) -m wucml.char.liberty
	mkdir -p lib && cp build/lib/* lib/
	$(WUCML) build all
	$(WUCML) demo cml_demo1
	for view in $(VIEWS); do mkdir -p $$view && cp build/$$view/* $$view/; done
	mkdir -p demo && cp build/demo/*.pins.md demo/
	$(PYTHON) -m wucml.template > doc/template.md

# TESTS
pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q

sticks: $(VENV)/.done
	$(PYTHON) tests/stick_cases.py

signoff: build demo liberty
	signoff run signoff/wucml.toml

test: setup build liberty pytest sticks char signoff

clean:
	rm -rf build
