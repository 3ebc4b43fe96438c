PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff

.PHONY: env libs test pytest signoff clean

env: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

libs: env
	$(BIN)/serviceage netlist
	$(BIN)/serviceage characterise
	$(BIN)/serviceage liberty
	$(BIN)/serviceage check slew-axis

pytest: env
	$(BIN)/pytest -q

signoff: libs
	$(SIGNOFF) run signoff/serviceage.toml
	$(SIGNOFF) run signoff/counterparts.toml
	$(BIN)/serviceage check kit-median

test: libs pytest signoff

clean:
	rm -rf build
