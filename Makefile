# outline-cells build and tests

# The project's virtual environment, made from pyproject.toml with its test
# extra by the first target that needs Python, and again when pyproject.toml
# is newer than its stamp. Every target runs Python from it, and the tools
# that make calls find it first on PATH.
BOOTSTRAP_PYTHON ?= python3
# Find it on PATH before the environment's own python3 is put ahead of it
BOOTSTRAP := $(shell command -v $(BOOTSTRAP_PYTHON))
VENV := $(CURDIR)/.venv
VENV_STAMP := $(VENV)/installed.stamp
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
RECIPES := $(wildcard primitives/*.toml)
LAYOUTS := $(RECIPES:primitives/%.toml=build/gds/%.gds)
LIBRARY := $(wildcard outline_cells/*.py)
CONFIGS := signoff/primitives.toml signoff/floating_resistor.toml

# xschem runs with a home of its own under build/, which holds the .xschem
# folder it needs, so that netlists do not depend on your ~/.xschem
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM ?= xschem
RUN_XSCHEM = mkdir -p $(XSCHEM_HOME)/.xschem && HOME=$(XSCHEM_HOME) $(XSCHEM)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_SCHEMATIC := floating_resistor/floating_resistor.sch floating_resistor/floating_resistor.sym
BENCH_NETLISTS := $(patsubst floating_resistor/tb/%.sch,build/tb/%.spice,$(wildcard floating_resistor/tb/*.sch))
BENCH_INCLUDES := floating_resistor/tb/setting.spice floating_resistor/tb/nodeset.spice floating_resistor/tb/window.spice

# Let xschem find the project's own symbol in the cell folder, and open no TCP
# port for waveform viewers in batch
XSCHEM_TCL := set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$(CURDIR)/floating_resistor

.PHONY: all venv layouts netlists nodeset window pictures sizing test unit check signoff filter-lag bench clean distclean

all: venv layouts netlists

venv: $(VENV_STAMP)

# Make the environment and install the project into it. The stamp is written
# only after pip succeeds, so a failed install is tried again by the next make.
$(VENV_STAMP): pyproject.toml
	@rm -f $@
	@echo "making the project's environment in $(VENV)"
	@test -n "$(BOOTSTRAP)" || { echo "make: $(BOOTSTRAP_PYTHON) is not on PATH"; exit 1; }
	$(BOOTSTRAP) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

layouts: $(LAYOUTS)

netlists: build/netlist/floating_resistor.spice $(BENCH_NETLISTS) build/tb/sallen_key.spice

pictures: doc/floating_resistor_schematic.svg

# Print the sizing's figures and broken inequalities at every corner
sizing: | $(VENV_STAMP)
	$(PYTHON) -m floating_resistor.sizing

build/gds/%.gds: primitives/%.toml $(LIBRARY) | $(VENV_STAMP)
	$(PYTHON) -m outline_cells build $< --out build/gds

# Netlist $< into $@ with xschem, $(1) being its Tcl. xschem exits 0 even when
# a symbol is missing, so its log and netlist are searched before the netlist
# takes its place. Without --pipe it closes its output when not on a terminal
# and the log stays empty.
define xschem_netlist
	@rm -f $@ $@.tmp
	@mkdir -p $(@D)
	$(RUN_XSCHEM) -n -s -q -x --pipe --rcfile $(XSCHEMRC) --tcl '$(1)' \
	  -o $(abspath $(@D)) -N $(@F).tmp $< > $(@:.spice=.log) 2>&1 \
	  || { cat $(@:.spice=.log); echo "xschem failed on $<"; rm -f $@.tmp; exit 1; }
	@if grep -E 'not found|Error' $(@:.spice=.log) || grep 'IS MISSING' $@.tmp; then \
	  echo "xschem could not netlist $< (log in $(@:.spice=.log))"; rm -f $@.tmp; exit 1; fi
	@grep -q '^\.end' $@.tmp 2>/dev/null || { echo "xschem wrote no netlist for $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
endef

# Write the cell alone as a .subckt in the kit's LVS format, one line per
# device and without junction areas. xschem takes the port order from the
# symbol, so the symbol is a prerequisite too.
build/netlist/floating_resistor.spice: $(CELL_SCHEMATIC)
	$(call xschem_netlist,$(XSCHEM_TCL); set lvs_netlist 1)

# Every bench copies the setting search and the nodeset in, so it rebuilds with them
build/tb/%.spice: floating_resistor/tb/%.sch $(CELL_SCHEMATIC) $(BENCH_INCLUDES)
	$(call xschem_netlist,$(XSCHEM_TCL))

# The system testbench takes the same setting search and nodeset from the cell's benches
build/tb/sallen_key.spice: sallen_key/sallen_key.sch $(CELL_SCHEMATIC) $(BENCH_INCLUDES)
	$(call xschem_netlist,$(XSCHEM_TCL))

# Fit the benches' nodeset to the cell's operating point at every corner. It
# reads the cell's netlist, so you run it after a change of the circuit's nets
# or sizes, and make netlists after it. nodeset.spice is committed, so it is
# made on request and not by all.
nodeset: build/netlist/floating_resistor.spice | $(VENV_STAMP)
	$(PYTHON) floating_resistor/tb/nodeset.py

# Centre the Monte Carlo benches' setting search on each corner's nominal
# 50 kOhm setting, read from the lin bench of the last sign-off run. You run it
# after a change that moves the setting, and make netlists after it.
# window.spice is committed, so it is made on request and not by all.
window: | $(VENV_STAMP)
	$(PYTHON) floating_resistor/tb/window.py

# Draw the schematic on a white sheet for the user guide. The picture is
# committed, so it is made on request and not by all.
doc/floating_resistor_schematic.svg: floating_resistor/floating_resistor.sch
	@rm -f $@.tmp
	@mkdir -p build
	$(RUN_XSCHEM) -q -x --pipe --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL); set dark_colorscheme 0' \
	  --svg --plotfile $(abspath $@).tmp $< > build/floating_resistor_schematic.log 2>&1 \
	  || { cat build/floating_resistor_schematic.log; rm -f $@.tmp; exit 1; }
	@grep -q '</svg>' $@.tmp || { echo "xschem drew no picture of $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

test: unit check sizing signoff

unit: netlists | $(VENV_STAMP)
	$(PYTHON) -m pytest -v tests

# Check every built primitive's centroids, rings and dummies; report them all before failing
check: layouts | $(VENV_STAMP)
	@status=0; for recipe in $(RECIPES); do \
	  $(PYTHON) -m outline_cells check build/gds/$$(basename $$recipe .toml).gds $$recipe || status=1; \
	done; exit $$status

# Run every configuration whole; a FAIL stops the test. Then print each
# bench's figures at every corner and the time that each bench took, and
# stop when a missed stretch row does not stand in signoff/pending.
signoff: layouts netlists | $(VENV_STAMP)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) tools/figures.py build/signoff/$$(basename $$config .toml) || exit 1; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done
	$(PYTHON) tools/stretch_pending.py signoff/pending $(CONFIGS:signoff/%.toml=build/signoff/%)

# Plot R against VC from the last sign-off run of the floating resistor beside
# the tune runs of the 16-device circuit and the rival, which run on the benches
# of commit 7189e89 (Floating resistor results, The circuit that goes to layout)
TUNE_RUN ?= build/signoff/floating_resistor/spec/tune
STUDY_RUNS ?= build/studies
doc/floating_resistor_tune.svg: tools/plot_tune.py | $(VENV_STAMP)
	$(PYTHON) tools/plot_tune.py --out $@ --panel "circuit that goes to layout=$(TUNE_RUN)" \
	  --panel "16-device circuit=$(STUDY_RUNS)/base_tune" --panel "rival, cascoded mirrors=$(STUDY_RUNS)/rival_tune"

# Plot abs(Y) against frequency at tt, ss and sf from the last sign-off run
doc/floating_resistor_admittance.svg: tools/plot_admittance.py | $(VENV_STAMP)
	$(PYTHON) tools/plot_admittance.py --out $@

# Plot the Sallen-Key gain at tt against lcapy from the last sign-off run, and
# print each corner's cutoff error beside the ac bench's f3dB and a one-pole lag
doc/sallen_key_filter.svg: tools/plot_filter.py tools/filter_lag.py sallen_key/filter.py | $(VENV_STAMP)
	$(PYTHON) tools/plot_filter.py --out $@

filter-lag: | $(VENV_STAMP)
	$(PYTHON) tools/filter_lag.py

bench: layouts | $(VENV_STAMP)
	$(PYTHON) tools/bench.py $(RECIPES)

# Remove what make built; the environment stays
clean:
	rm -rf build

# Remove the environment too
distclean: clean
	rm -rf $(VENV) outline_cells.egg-info
