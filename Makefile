PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff
STAGE := tools/stage

.PHONY: env libs libs-sample test pytest signoff clean

env: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(STAGE) env sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install -q --upgrade pip && $(BIN)/pip install -q -e ".[test]"'
	touch $@

# One process runs the chain and prints each stage's time: sweep, vt, shift-proof, stress,
# netlist, characterise, liberty and the slew-axis, input-capacitance and three-state checks
libs: env
	$(STAGE) libs $(BIN)/serviceage libs

# CI's build: every cell at the fresh corners and the [aged_sample] cells of
# config/cells.toml at the aged ones, so that it ends within 60 minutes on two cores
libs-sample: env
	$(STAGE) libs-sample $(BIN)/serviceage libs --aged-sample

pytest: env
	$(STAGE) pytest $(BIN)/pytest -q

signoff: env
	$(STAGE) signoff-serviceage $(SIGNOFF) run signoff/serviceage.toml -D build=sample
	$(STAGE) signoff-counterparts $(SIGNOFF) run signoff/counterparts.toml
	$(STAGE) kit-median $(BIN)/serviceage check kit-median

test: libs-sample pytest signoff

clean:
	rm -rf build
