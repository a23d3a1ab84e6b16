# nodal-slice build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/nodal-slice.toml
CASES := signoff/cases.toml

# Run a recipe line and print how long it took
# and keep its time in build/stages.tsv for the run budget
timed = start=$$(date +%s); $(2); status=$$?; took=$$(( $$(date +%s) - start )); \
	echo "== $(1) took $$took s on $$(nproc) cores"; mkdir -p build; printf '%s\t%s\n' "$(1)" "$$took" >> build/stages.tsv

.PHONY: all cases views cell-views check test extract characterise signoff budget clean

all: $(VENV)/ready
	@$(call timed,layout,$(PYTHON) -m nodal_slice.build --out build --jobs $$(nproc) && $(PYTHON) -m nodal_slice.template build/doc/template_values.rst); exit $$status

# Python environment with the project installed
$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Router cases, layout and LEF only, for their own sign-off run
cases: $(VENV)/ready
	@$(call timed,case layouts,$(PYTHON) -m nodal_slice.build --netlists tests/cases/router --config $(CASES) --out build/cases --layout-only --jobs $$(nproc)); exit $$status

# Copy the built views over the committed ones
# The Liberty goes first, because the Verilog models take their delays from lib/.
# Only the cells of cells/cells.toml are copied, and views of other cells are removed.
views: $(VENV)/ready
	cp build/lib/*.lib lib/
	$(MAKE) all
	$(PYTHON) -m nodal_slice.views.install

# A new cell from its netlist to committed views
# The layout comes first without Verilog, because the models need the cell's
# Liberty, which needs the extraction of that layout.
cell-views: $(VENV)/ready
	@$(call timed,layout only,$(PYTHON) -m nodal_slice.build --out build --layout-only --jobs $$(nproc)); exit $$status
	@$(call timed,extraction,signoff extract $(CONFIG)); exit $$status
	@$(call timed,characterisation,$(PYTHON) -m nodal_slice.characterise $(if $(JOBS),--jobs $(JOBS))); exit $$status
	$(MAKE) views

test: all
	@$(call timed,unit tests,$(PYTHON) -m pytest -q tests); exit $$status

extract: all
	@$(call timed,extraction,signoff extract $(CONFIG)); exit $$status

# Liberty at tt, ss and ff from the extracted netlists (JOBS=n limits the parallel ngspice runs)
characterise: extract
	@$(call timed,characterisation,$(PYTHON) -m nodal_slice.characterise $(if $(JOBS),--jobs $(JOBS))); exit $$status

# Sign-off of the library and of the router cases, then the open items whatever the verdict
signoff: characterise cases
	@$(call timed,signoff run,signoff run $(CONFIG)); library=$$status; \
	$(call timed,cases signoff run,signoff run $(CASES)); \
	echo "== signoff/pending"; cat signoff/pending; [ $$library -eq 0 ] && [ $$status -eq 0 ]

# Measured run costs and the projection for the planned cells
budget: $(VENV)/ready
	@$(PYTHON) tools/budget.py

check: test signoff budget

clean:
	rm -rf build
