PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all setup netlist rtl layout merged flow routed function test signoff check crossings montecarlo clean

all: setup netlist rtl layout routed merged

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

STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# run-time copy of the kit's gate cell model alone, because Icarus can't parse the whole library
build/sim/sg13g2_lgcp_1.v: $(STDCELL_VERILOG)/sg13g2_stdcell.v
	mkdir -p build/sim
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@
	grep -q '^endmodule' $@

# -gspecify ties the cell's delayed timing-check nets to its pins
build/pga_seq.vvp: logic/pga_seq_cosim.sv logic/pga_seq.sv build/sim/sg13g2_lgcp_1.v
	mkdir -p build
	iverilog -g2012 -gspecify -o $@ $^ $(STDCELL_VERILOG)/sg13g2_udp.v

build/pga_seq.spice: logic/pga_seq_cosim.spice
	mkdir -p build
	sed -e 's|@ROOT@|$(CURDIR)|g' -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' $< > $@

# sequencer through the stock OpenROAD flow, and its routed netlist on the kit's cell SPICE
FLOW_RESULTS := build/flow/results/ihp-sg13g2/pga_seq/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

flow: build/flow/figures.txt

routed: build/pga_seq_routed.spice

# the stock flow's own make must not inherit a parallel build's job server, or its steps race
build/flow/figures.txt: logic/pga_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)
	mkdir -p build/flow
	rm -f $@
	MAKEFLAGS= MFLAGS= flow/run.sh build/flow > $@.part
	mv $@.part $@
	cat $@

build/pga_seq_routed.spice: build/flow/figures.txt flow/netlist.py
	$(PYTHON) -m flow.netlist spice $(FLOW_RESULTS)/6_final.v --library $(STDCELL_SPICE) \
	  --ports clk,pd,fast --power dvdd --ground vss --output $@

layout: build/gds/pga_core.gds

build/gds/pga_core.gds: layout/pga_core.py
	mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/pga_core.py $@

# the core as Magic extracts it (signoff extract runs the match and writes build/extracted; an empty
# merged_core names Magic's own netlist there, since the merged one is made from it), and the same
# netlist with its parallel MOS fingers merged into one device each, which the [[cell]] of pga_core names
# as its extracted netlist in signoff/pga.toml and signoff/pga_core.toml (npn13G2 instances stay apart)
merged: build/merged/pga_core.spice

build/extracted/pga_core.spice: build/gds/pga_core.gds cells/pga_core.spice cells/pga_gain.spice cells/pga_buf.spice
	signoff extract -D merged_core= signoff/pga_core.toml pga_core
	test -s $@ && touch $@

build/merged/pga_core.spice: build/extracted/pga_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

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

# the macro's configuration in the foreground, the others and the tests beside it, their output after it,
# because the macro's run sets the time and the rest fill its idle cores
CHECK := build/check

check: all
	@rm -rf $(CHECK) && mkdir -p $(CHECK)
	@for config in $(filter-out signoff/pga.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(CHECK)/$$name.log 2>&1; echo $$? > $(CHECK)/$$name.status ) & \
	done; \
	( $(PYTHON) -m pytest -q tests > $(CHECK)/pytest.log 2>&1; echo $$? > $(CHECK)/pytest.status ) & \
	status=0; signoff run signoff/pga.toml || status=1; wait; \
	for log in $(CHECK)/*.log; do \
	  cat $$log; test "$$(cat $${log%.log}.status 2>/dev/null)" = 0 || { echo "check: $$log failed" >&2; status=1; }; \
	done; exit $$status

# long runs outside CI, at most three ngspice runs at a time; make montecarlo also judges the overdrive
# recovery row of sweeps/montecarlo.toml (20 samples at typ), which CI leaves out
JOBS ?= 3
CROSSINGS ?= ss_high_cold ff_low_hot ff_wcs ss_bcs
MISMATCH_BENCHES := offset wake overdrive
BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(bench["name"] for bench in tomllib.load(open("signoff/pga.toml", "rb"))["bench"]))')
PLAIN_BENCHES = $(filter-out $(MISMATCH_BENCHES),$(BENCHES))

crossings: all
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $(PLAIN_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/crossings/$$corner/plain || status=1; \
	  signoff sim sweeps/crossings.toml $(MISMATCH_BENCHES) --corner $$corner --samples 5 -j $(JOBS) --out build/crossings/$$corner/mismatch || status=1; \
	done; cat build/crossings/*/*/spec/table.md; exit $$status

montecarlo: all
	status=0; for corner in typ slow_hot fast_cold slow_cold; do \
	  signoff sim signoff/pga.toml offset --corner $$corner --samples 300 -j $(JOBS) --out build/montecarlo/offset/$$corner || status=1; \
	done; for corner in slow_cold fast_cold; do \
	  signoff sim signoff/pga.toml wake --corner $$corner --samples 100 -j $(JOBS) --out build/montecarlo/wake/$$corner || status=1; \
	done; signoff sim sweeps/montecarlo.toml overdrive --corner typ --samples 20 -j $(JOBS) --out build/montecarlo/overdrive/typ || status=1; \
	cat build/montecarlo/*/*/spec/table.md; exit $$status

clean:
	rm -rf build

# model records over temperature and the gain linearity, outside CI (doc/model_records.rst)
.PHONY: model-records
model-records: all
	$(PYTHON) -m model.records --jobs $(JOBS)

# the datasheet's curves from runs at typ, outside CI; the offset histogram reads make montecarlo's typ run
DATASHEET := build/datasheet

.PHONY: datasheet
datasheet: all
	signoff sim sweeps/datasheet.toml ac_codes noise_spectrum --corner typ --out $(DATASHEET)/curves
	signoff sim signoff/pga.toml model --corner typ --out $(DATASHEET)/model
	signoff sim signoff/pga.toml wake --corner typ --samples 2 -j 2 --out $(DATASHEET)/wake
	test -d build/montecarlo/offset/typ/spec/offset || \
	  signoff sim signoff/pga.toml offset --corner typ --samples 300 -j $(JOBS) --out build/montecarlo/offset/typ
	$(PYTHON) scripts/plot_datasheet.py --ac-codes $(DATASHEET)/curves/spec/ac_codes/typ \
	  --model $(DATASHEET)/model/spec/model/typ --wake $(DATASHEET)/wake/spec/wake/typ_sample_2 \
	  --offset build/montecarlo/offset/typ/spec/offset --noise $(DATASHEET)/curves/spec/noise_spectrum/typ --out doc
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/pga_core.gds doc/pga_core_layout.png

# the pass device's VDS at fast_cold, code 63, on the core extracted with capacitance only and with wire
# resistance too, between the pins and across the device, outside CI (doc/verification.rst)
# it fails past 10 mV across the device, and prints the reference's Kelvin tap against the pass device's source
RC_HEADROOM := build/rc_headroom
RC_RUN := spec/core/fast_cold

.PHONY: rc-headroom
rc-headroom: all
	signoff sim signoff/pga_core.toml core --corner fast_cold --out $(RC_HEADROOM)/c
	signoff sim sweeps/rc_headroom.toml core --corner fast_cold --out $(RC_HEADROOM)/rc
	$(PYTHON) -m measure.extracted --netlist $(RC_HEADROOM)/rc/$(RC_RUN)/cells.spice headroom --limit-mv 10 \
	  $(RC_HEADROOM)/c/$(RC_RUN)/post.log $(RC_HEADROOM)/rc/$(RC_RUN)/post.log $(RC_HEADROOM)/rc/$(RC_RUN)/core_op.raw
