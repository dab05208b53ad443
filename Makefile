# Gazalf build and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python)
export PYTHON_EXE

LEAVES := ota bias tune_dac tune_servo range_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/gazalf.toml

.PHONY: all netlist unit rules-test signoff test sim-tt sweep-psrr clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# measurement helpers
unit:
	tclsh tests/all.tcl

# layout rule script, on layouts that the cases draw into build/rulecheck
rules-test:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || \
	  { echo "$(PYTHON_EXE) cannot import klayout.db, which layout/rulecheck.py needs"; exit 1; }
	$(PYTHON_EXE) -m unittest -v tests/test_rulecheck.py

signoff: netlist
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

test: unit rules-test signoff

# ac response at the typical corner in both ranges, plotted to doc/plots/response.png
sim-tt: netlist
	signoff sim $(CONFIG) ac --corner tt
	tclsh benches/plot_response.tcl build/signoff/gazalf.sim.ac/spec/ac doc/plots/response.png

# PSRR from 1 kHz to 10 MHz at the typical corner, at the trimmed code
sweep-psrr: netlist
	signoff sim $(CONFIG) psrr --corner tt
	tclsh benches/plot_psrr.tcl build/signoff/gazalf.sim.psrr/spec/psrr doc/plots/psrr.png

clean:
	rm -rf build
