PY311 ?= /root/.pyenv/versions/3.11.7/bin/python
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
VENV_PEX := .venv-pex
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup build views test pytest signoff clean

all: setup build

# VENVS
setup: $(VENV)/.done $(VENV_PEX)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

$(VENV_PEX)/.done: requirements-pex.txt
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install --quiet --no-deps -r requirements-pex.txt
	touch $@

clean:
	rm -rf build
