# globodybias build

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
export PDK_ROOT

.PHONY: all logic test trim-test signoff clean

all: logic

logic: build/control/control.spice

build/control/control.v: rtl/control.sv scripts/synth_control.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$@ TMPDIR=/tmp yosys -q -l build/control/synth.log -c scripts/synth_control.tcl

build/control/control.cdl: build/control/control.v scripts/netlist_control.tcl
	VERILOG=$< OUT=$@ openroad -no_init -no_splash -exit scripts/netlist_control.tcl > build/control/netlist.log 2>&1 || (tail -20 build/control/netlist.log; false)

# ngspice takes no brackets in node names, so the bus bits become plain names
build/control/control.spice: build/control/control.cdl
	sed -e 's/\[\([0-9]*\)\]/\1/g' -e '1i * control netlist, written by make from the OpenROAD CDL' $< > $@

trim-test:
	tclsh tests/all.tcl

test: all
	scripts/test

clean:
	rm -rf build
