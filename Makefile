# nodal-slice build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/nodal-slice.toml
CELLS := $(shell sed -n 's/^\[\([a-z0-9_]*\)\]$$/\1/p' cells/cells.toml)

.PHONY: all views check test extract signoff pending clean

all: $(VENV)/ready
	$(PYTHON) -m nodal_slice.build --out build

# Python environment with the project installed
$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Copy the built views to the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

extract: all
	signoff extract $(CONFIG)

signoff: extract
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
