PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

all:
	$(PYTHON) -m ucml.build --out build

views: all
	cp build/lef/*.lef lef/

test:
	$(PYTHON) -m pytest -q tests

.PHONY: all views test
