PYTHON ?= python3
VENV = build/venv
TEST_PYTHON = $(VENV)/bin/python
PACKAGES = numpy scipy sympy pytest
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell $(PYTHON) -m locan.primitives.cells --list)
RINGED := $(shell $(PYTHON) -m locan.primitives.cells --ringed)
GROUPS := $(shell $(PYTHON) -m locan.primitives.cells --groups)
CONFIGS = $(GROUPS:%=signoff/primitives-%.toml) signoff/vref.toml

.PHONY: all views layouts relayout patches check-rings sizing vref-sheet mc test clean

all: layouts build/spice/locan_vref_core.spice build/spice/vref.spice

# VIEWS FROM THE GENERATORS
views: build/views.stamp

build/views.stamp: $(wildcard locan/primitives/*.py)
	$(PYTHON) -m locan.primitives.cells
	touch $@

# LAYOUTS FROM THE TCL
layouts: $(CELLS:%=build/gds/%.gds)

# a composed cell is drawn after the cells that it places
-include build/deps.mk

build/deps.mk: $(wildcard locan/primitives/*.py)
	@mkdir -p build
	$(PYTHON) -m locan.primitives.cells --deps > $@

# Draws $$cell from its Tcl. An old .mag is removed first, so that Magic never adds to it.
DRAW_CELL = echo "magic build/tcl/$$cell.tcl"; \
	rm -f build/gds/$$cell.gds build/mag/$$cell.mag; \
	$(MAGIC) build/tcl/$$cell.tcl > build/log/$$cell.magic.log 2>&1 || { cat build/log/$$cell.magic.log; exit 1; }; \
	test -s build/gds/$$cell.gds || { echo "error: magic wrote no build/gds/$$cell.gds"; cat build/log/$$cell.magic.log; exit 1; }

build/gds/%.gds: build/views.stamp
	@mkdir -p build/mag build/gds build/log
	@cell=$*; $(DRAW_CELL)

# Runs Magic on the Tcl as it stands, parts first, so a patched script is drawn as patched.
relayout:
	@test -n "$(CELL)" || (echo "error: give CELL=name"; exit 1)
	@mkdir -p build/mag build/gds build/log
	@parts=$$($(PYTHON) -m locan.primitives.cells --parts $(CELL)) || exit 1; \
	for cell in $$parts $(CELL); do $(DRAW_CELL); done

patches: build/views.stamp
	$(PYTHON) tests/faults/make_patches.py

# SCHEMATICS OF THE REFERENCE CORE AND BLOCK
# xschem runs under a home of its own under build/, so no user configuration is read. top_is_subckt
# writes the top level as a .subckt. A symbol that xschem cannot find only leaves a comment in the
# netlist and exit status 0, so the netlist is searched for one. $(1) is the sheet, $(2) the netlist.
XSCHEM_RUN = build/xschem
define XSCHEM_NETLIST
	@mkdir -p $(XSCHEM_RUN)/home/.xschem $(dir $(2)) build/log
	@printf '%s\n' 'set XSCHEM_LIBRARY_PATH "$(CURDIR)/build/sym:$${XSCHEM_SHAREDIR}/xschem_library"' \
		'set top_is_subckt 1' > $(XSCHEM_RUN)/xschemrc
	@rm -f $(2)
	HOME=$(CURDIR)/$(XSCHEM_RUN)/home xschem --rcfile $(XSCHEM_RUN)/xschemrc -n -s -q -x -r \
		-o $(CURDIR)/$(dir $(2)) -N $(notdir $(2)) $(CURDIR)/$(1) < /dev/null > build/log/$(notdir $(2)).log 2>&1 \
		|| { cat build/log/$(notdir $(2)).log; rm -f $(2); exit 1; }
	@test -s $(2) || { echo "error: xschem wrote no $(2)"; cat build/log/$(notdir $(2)).log; exit 1; }
	@! grep "IS MISSING" $(2) || { echo "error: $(2) places a symbol that xschem did not find"; rm -f $(2); exit 1; }
endef

build/spice/locan_vref_core.spice: xschem/locan_vref_core.sch build/views.stamp
	$(call XSCHEM_NETLIST,$<,$@)

# The block's netlist is xschem's netlist of the sheet followed by the .subckt of every cell that it
# places, so that a bench or signoff finds every subcircuit in the one file.
build/spice/vref.spice: build/xschem/vref.spice xschem/make_vref.py
	$(PYTHON) xschem/make_vref.py --assemble $< $@

build/xschem/vref.spice: xschem/vref.sch build/views.stamp
	$(call XSCHEM_NETLIST,$<,$@)

# Rewrites the block's sheet from design/vref.toml and netlists it, as make sizing does after the
# study, and as a fault on the size file needs.
vref-sheet: $(VENV)/ready
	$(TEST_PYTHON) xschem/make_vref.py
	$(MAKE) --no-print-directory build/spice/vref.spice

# GUARD RINGS AROUND THE TAGGED DEVICES
RING_GDS = build/gds
RING_TAGS = build/tags

check-rings: layouts
	@test -x "$(PYTHON_EXE)" || (echo "error: PYTHON_EXE does not name a Python with the klayout module"; exit 1)
	@test -n "$(RINGED)" || (echo "error: no cell holds a guard ring"; exit 1)
	@status=0; for cell in $(RINGED); do \
		echo "== ring check $$cell"; \
		$(PYTHON_EXE) -m locan.checks.ring_enclosure $(RING_GDS)/$$cell.gds $(RING_TAGS)/$$cell.json || status=1; \
	done; exit $$status

# SIZING STUDY
# Part 1 rewrites design/zero_tc.toml, design/sizing.txt and the unit device benches, part 2
# design/vref.toml (the final sizes) and design/loop.txt, all from ngspice runs of the kit. The
# core's schematic, xschem/locan_vref_core.sch, is then rewritten from the new sizes.
sizing: $(VENV)/ready
	$(TEST_PYTHON) -m locan.sizing.design
	$(TEST_PYTHON) -m locan.sizing.loop
	$(TEST_PYTHON) xschem/make_core.py
	$(TEST_PYTHON) xschem/make_vref.py

# MONTE CARLO OF THE BLOCK
# 300 mismatch samples and 300 of global and local variation at tt, 27 C, and the release check's
# 40 samples at -40 and 85 C and 1.4 and 1.95 V in every corner, on the schematic netlist; rewrites
# design/mc.txt. It takes about 25 minutes on six cores.
mc: build/spice/vref.spice
	$(PYTHON) -m locan.vref.mc

# TESTS AND SIGN-OFF
$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(TEST_PYTHON) -m pip install -q $(PACKAGES)
	touch $@

test: all $(VENV)/ready
	$(TEST_PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-rings
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
