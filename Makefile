# globodybias build

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
export PDK_ROOT

.PHONY: all logic layout extracted flow loop test trim-test signoff plots clean

all: logic layout extracted

logic: build/control/control.spice

build/control/control.v: rtl/control.sv scripts/synth_control.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$@ TMPDIR=/tmp yosys -q -l build/control/synth.log -c scripts/synth_control.tcl

build/control/control.cdl: build/control/control.v scripts/netlist_control.tcl
	VERILOG=$< OUT=$@ openroad -no_init -no_splash -exit scripts/netlist_control.tcl > build/control/netlist.log 2>&1 || (tail -20 build/control/netlist.log; false)

# ngspice takes no brackets in node names, so the bus bits become plain names
build/control/control.spice: build/control/control.cdl
	sed -e 's/\[\([0-9]*\)\]/\1/g' -e '1i * control netlist, written by make from the OpenROAD CDL' $< > $@

# the control logic through the stock flow, with its routing and slack figures
flow:
	scripts/flow/run.sh

layout: build/layout/shifter_pair.gds build/layout/replica.gds

build/layout/shifter_pair.gds: scripts/layout/shifter_pair.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/shifter_pair.log 2>&1 || (tail -20 build/layout/shifter_pair.log; false)

# Magic exits cleanly after a script error, so a missing GDS is the sign of one
build/layout/replica.gds: scripts/layout/replica.tcl scripts/layout/replica_draw.tcl cells/replica.spice
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/replica.log 2>&1 || (tail -20 build/layout/replica.log; false)
	@test -s $@ || (grep -i error build/layout/replica.log; false)

# The replica's extraction with its parallel fingers merged, so the macro's runs carry 156 devices
# instead of 394 with the same capacitance
extracted: build/extracted/replica_merged.spice

build/extracted/replica_merged.spice: build/layout/replica.gds scripts/merge_fingers.py
	signoff extract signoff/replica.toml replica
	python3 scripts/merge_fingers.py build/extracted/replica.spice $@

# the whole macro at tt, code 8, from a well at 0 V: delay error, lock cycles, locked well and supply current
loop: all
	signoff sim signoff/globodybias.toml loop --corner tt

trim-test:
	tclsh tests/all.tcl

test: all
	scripts/test

# The datasheet's plots, from the built cells and the model bench's logs. Give PLOTS_OPTIONS="--rerun" to run
# the simulations again, or "--models <folder>" to read the model logs from elsewhere.
plots: build/plots/venv/matplotlib.stamp
	build/plots/venv/bin/python scripts/plots/make_plots.py $(PLOTS_OPTIONS)

build/plots/venv/matplotlib.stamp:
	python3 -m venv build/plots/venv
	build/plots/venv/bin/pip install --quiet matplotlib
	touch $@

clean:
	rm -rf build
