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

# One process runs the chain and prints each stage's time: sweep, vt, shift-proof, netlist,
# characterise, liberty and the slew-axis and input-capacitance checks
libs: env
	$(STAGE) libs $(BIN)/serviceage libs

pytest: env
	$(STAGE) pytest $(BIN)/pytest -q

signoff: libs
	$(STAGE) signoff-serviceage $(SIGNOFF) run signoff/serviceage.toml
	$(STAGE) signoff-counterparts $(SIGNOFF) run signoff/counterparts.toml
	$(STAGE) kit-median $(BIN)/serviceage check kit-median

test: libs pytest signoff

clean:
	rm -rf build
