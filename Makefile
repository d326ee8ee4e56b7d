# ucml build, views and tests
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
TYPICAL := typ_1p20V_25C

all: cells lib

# Draw every cell and write its LEF
gds: $(VENV)/installed
	$(PYTHON) -m ucml.build --out build

# Extract the drawn cells as signoff does
cells: gds
	signoff extract signoff/ucml.toml

# Characterise the extracted cells at every locked corner, then the Verilog delays from the typical library
lib: $(VENV)/installed
	$(PYTHON) -m ucml.characterise --out build/lib
	$(PYTHON) -m ucml.characterise.verilog --lib build/lib/ucml_$(TYPICAL).lib --out build/verilog

views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Ring, pair spacing and template checks of the built cells against the committed LEF
check: gds
	$(PYTHON) -m ucml.checks --gds build/gds --lef lef

# Create or refresh the project venv when the package's requirements change
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

.PHONY: all gds cells lib views test check
