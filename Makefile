# nodal-slice build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/nodal-slice.toml

.PHONY: all views check test extract signoff clean

all: $(VENV)/ready
	$(PYTHON) -m nodal_slice.build --out build
	$(PYTHON) -m nodal_slice.template build/doc/template_values.rst

# Python environment with the project installed
$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Copy the built views over the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/doc/template_values.rst doc/

test: all
	$(PYTHON) -m pytest -q tests

extract: all
	signoff extract $(CONFIG)

# Sign-off, then the open items whatever the verdict
signoff: extract
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
