# ucml build, views and tests
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
TYPICAL := typ_1p20V_25C
KIT_CELLS := sg13g2_buf_1 sg13g2_dlhq_1 sg13g2_mux2_1
# Workers for the tests, from the cores that this process may use rather than the machine's count
JOBS ?= $(shell $(BASE_PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

all: cells lib

# Draw every cell and write its LEF
gds: $(VENV)/installed
	$(PYTHON) -m ucml.build --out build

# Extract the drawn cells as signoff does, and the kit cells that the kit bench sets beside them
cells: gds
	signoff extract signoff/ucml.toml
	signoff extract signoff/ucml.toml $(KIT_CELLS)

# Characterise the extracted cells at every locked corner, then the Verilog delays from the typical library
lib: $(VENV)/installed
	$(PYTHON) -m ucml.characterise --out build/lib
	$(PYTHON) -m ucml.characterise.verilog --lib build/lib/ucml_$(TYPICAL).lib --out build/verilog

# The datasheet needs the spec tables of a signoff run, so views copies what make datasheet last wrote and never runs it
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/datasheet.md build/doc/delay_load.svg doc/

# Write the datasheet and its delay plot from the built Liberty and the spec tables of signoff run signoff/ucml.toml
datasheet: $(VENV)/installed
	$(PYTHON) -m ucml.datasheet --lib build/lib --spec build/signoff/ucml/spec --out build/doc

# Compare the committed datasheet and plot with the build at three significant figures
datasheet-check: $(VENV)/installed
	$(PYTHON) -m ucml.datasheet.compare doc/datasheet.md build/doc/datasheet.md doc/delay_load.svg build/doc/delay_load.svg

# Critical charge of every struck net by bisection, n+ spacing and the layout variants, into doc/upset.md
upset-study: cells
	$(PYTHON) -m ucml.upset study

# Latch variants drawn, extracted and run at every corner, into doc/latch_sizing.md
latch-study: cells
	$(PYTHON) -m ucml.latch_study

# The upset study's own tests, which the charge_extractor fault must fail
upset-test: cells
	$(PYTHON) -m pytest -q tests/test_upset.py

# The tests read the drawn and extracted cells, so they build them first
test: cells
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# Compare every input capacitance of the libraries with a second simulation on the extracted cells
LIBS ?= $(wildcard lib/ucml_*.lib)
capacitance: cells
	$(PYTHON) -m ucml.views.capacitance $(LIBS)

# Read the Release 1 slice netlist into Yosys and time it in OpenSTA at every corner
design: $(VENV)/installed
	$(PYTHON) -m ucml.views.design

# Ring, pair spacing and template checks of the built cells against the committed LEF
check: gds
	$(PYTHON) -m ucml.checks --gds build/gds --lef lef

# Create or refresh the project venv when the package's requirements change
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

.PHONY: all gds cells lib views datasheet datasheet-check upset-study latch-study upset-test test capacitance design check
