PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all setup netlist rtl layout function test signoff check clean

all: setup netlist rtl layout

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlist: build/pga.spice

rtl: build/pga_seq.vvp build/pga_seq.spice

build/pga.spice: xschem/pga.sch xschem/pga_amp.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N pga.spice xschem/pga.sch
	grep -q '^.subckt pga_amp ' $@ && grep -q '^.subckt pga ' $@

build/pga_seq.vvp: logic/pga_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/pga_seq.spice: logic/pga_seq_cosim.spice
	mkdir -p build
	sed -e 's|@ROOT@|$(CURDIR)|g' -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' $< > $@

layout: build/gds/pga_core.gds

build/gds/pga_core.gds: layout/pga_core.py
	mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/pga_core.py $@

function: all
	signoff sim signoff/pga.toml function --corner typ
	signoff sim signoff/pga.toml wake --corner typ
	$(PYTHON) scripts/plot_wake.py build/signoff/pga.sim.function/spec/function/typ build/wake_typ.png

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ except the locked limits it includes
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: signoff test

clean:
	rm -rf build
