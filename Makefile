PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff
STAGE := tools/stage

.PHONY: env libs libs-sample test pytest signoff report clean fault-build check-derate-sense check-derate-magnitude

env: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(STAGE) env sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install -q --upgrade pip && $(BIN)/pip install -q -e ".[test]"'
	touch $@

# One process a kit runs the chain and prints each stage's time: sweep, vt, shift-proof, stress
# and its class check, netlist, characterise, liberty, derate and its two checks, the slew-axis,
# input-capacitance, three-state and enable-history checks, the mapping of a design onto every
# library, the timed paths, the ring oscillator and the DVFS profiles. sky130 builds under build/, sg13g2
# under build/sg13g2/.
libs: env
	$(STAGE) libs $(BIN)/serviceage libs
	$(STAGE) libs-sg13g2 $(BIN)/serviceage --kit sg13g2 libs

# CI's build: every cell at the fresh corners and the [aged_sample] cells of each kit's
# cells.toml at the aged ones, so that it ends within 60 minutes on two cores
libs-sample: env
	$(STAGE) libs-sample $(BIN)/serviceage libs --aged-sample
	$(STAGE) libs-sample-sg13g2 $(BIN)/serviceage --kit sg13g2 libs --aged-sample

pytest: env
	$(STAGE) pytest $(BIN)/pytest -q

signoff: env
	$(STAGE) signoff-serviceage $(SIGNOFF) run signoff/serviceage.toml -D build=sample
	$(STAGE) signoff-counterparts $(SIGNOFF) run signoff/counterparts.toml
	$(STAGE) kit-median $(BIN)/serviceage check kit-median
	$(STAGE) signoff-serviceage-sg13g2 $(SIGNOFF) run signoff/serviceage_sg13g2.toml -D build=sample
	$(STAGE) signoff-counterparts-sg13g2 $(SIGNOFF) run signoff/counterparts_sg13g2.toml
	$(STAGE) kit-median-sg13g2 $(BIN)/serviceage --kit sg13g2 check kit-median

# The report reads what signoff wrote, so it comes last. For the full build run it by hand after
# `make libs` and `signoff run` on both configurations.
report: env
	$(STAGE) report $(BIN)/serviceage report $(REPORT_FLAGS)

# a target-specific value reaches the prerequisites too, so CI's report reads the sample build
test: REPORT_FLAGS := --aged-sample
test: libs-sample pytest signoff report

# The planted faults of signoff/serviceage.toml remake only sa_inv_1 at the w98 corner and its
# derate rows, taking everything else from the build (review row R8). They run the package of
# the copy they are planted in, so they call it with python -m from its root.
FAULT_CORNER := --cell sa_inv_1 --corner tt_025C_1v20_5y_w98_in0
fault-build: env
	$(BIN)/python -m serviceage.cli netlist $(FAULT_CORNER)
	$(BIN)/python -m serviceage.cli characterise $(FAULT_CORNER)
	$(BIN)/python -m serviceage.cli derate $(FAULT_CORNER)

# The faults' checks judge the one cell and corner that their build remade
check-derate-sense: env
	$(BIN)/python -m serviceage.cli check derate-sense $(FAULT_CORNER)

check-derate-magnitude: env
	$(BIN)/python -m serviceage.cli check derate-magnitude $(FAULT_CORNER)

clean:
	rm -rf build
