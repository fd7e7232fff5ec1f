PYTHON ?= python3
VENV = build/venv
TEST_PYTHON = $(VENV)/bin/python
PACKAGES = numpy scipy sympy pytest
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell $(PYTHON) -m locan.primitives.cells --list)
CONFIGS = signoff/primitives.toml signoff/vref.toml

.PHONY: all views layouts relayout patches test clean

all: layouts

# VIEWS FROM THE GENERATORS
views: build/views.stamp

build/views.stamp: $(wildcard locan/primitives/*.py)
	$(PYTHON) -m locan.primitives.cells
	touch $@

# LAYOUTS FROM THE TCL
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: build/views.stamp
	@mkdir -p build/mag build/gds build/log
	$(MAGIC) build/tcl/$*.tcl > build/log/$*.magic.log 2>&1 || (cat build/log/$*.magic.log; exit 1)
	@test -s $@ || (echo "error: magic wrote no $@"; cat build/log/$*.magic.log; exit 1)

# Runs Magic on the Tcl as it stands, so a patched script is drawn as patched.
relayout:
	@test -n "$(CELL)" || (echo "error: give CELL=name"; exit 1)
	@mkdir -p build/mag build/gds build/log
	rm -f build/gds/$(CELL).gds build/mag/$(CELL).mag
	$(MAGIC) build/tcl/$(CELL).tcl > build/log/$(CELL).magic.log 2>&1 || (cat build/log/$(CELL).magic.log; exit 1)
	@test -s build/gds/$(CELL).gds || (echo "error: magic wrote no build/gds/$(CELL).gds"; exit 1)

patches: build/views.stamp
	$(PYTHON) tests/faults/make_patches.py

# TESTS AND SIGN-OFF
$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(TEST_PYTHON) -m pip install -q $(PACKAGES)
	touch $@

test: all $(VENV)/ready
	$(TEST_PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
