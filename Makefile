PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff
STAGE := tools/stage

.PHONY: env libs test pytest signoff clean

env: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(STAGE) env sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install -q --upgrade pip && $(BIN)/pip install -q -e ".[test]"'
	touch $@

libs: env
	$(STAGE) sweep $(BIN)/serviceage sweep
	$(STAGE) vt $(BIN)/serviceage vt
	$(STAGE) shift-proof $(BIN)/serviceage shift-proof
	$(STAGE) netlist $(BIN)/serviceage netlist
	$(STAGE) characterise $(BIN)/serviceage characterise
	$(STAGE) liberty $(BIN)/serviceage liberty
	$(STAGE) slew-axis $(BIN)/serviceage check slew-axis

pytest: env
	$(STAGE) pytest $(BIN)/pytest -q

signoff: libs
	$(STAGE) signoff-serviceage $(SIGNOFF) run signoff/serviceage.toml
	$(STAGE) signoff-counterparts $(SIGNOFF) run signoff/counterparts.toml
	$(STAGE) kit-median $(BIN)/serviceage check kit-median

test: libs pytest signoff

clean:
	rm -rf build
