# ucml build, views and tests
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3

all: $(VENV)/installed
	$(PYTHON) -m ucml.build --out build

views: all
	cp build/lef/*.lef lef/

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Ring, pair spacing and template checks of the built cells against the committed LEF
check: all
	$(PYTHON) -m ucml.checks --gds build/gds --lef lef

# Create or refresh the project venv when the package's requirements change
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

.PHONY: all views test check
