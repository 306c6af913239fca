# LUZIA receive channel: build and checks.
#   make run    netlists the leaf cells and runs the main job: the echo transient at tt
#   make test   what CI runs: the measurement scripts' tests, then the whole sign-off run
# Needs xschem, ngspice, tclsh and signoff on PATH and PDK_ROOT set to the kit folder
# (/opt/pdk here); .ci/run checks for each.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lz_bias lz_input lz_vga lz_buffer lz_fbnet lz_replica lz_ramp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/luzia.toml

.PHONY: all netlists run test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# One xschem run per cell, as a subcircuit. xschem exits 0 on most faults, so the netlist is
# checked: it must hold the cell's .subckt line, kit devices only, and no dangling pin
# (tools/check_netlist.tcl).
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "xschem: $< -> $@"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.xschem.log 2>&1 \
	    || { cat build/netlist/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }
	@tclsh tools/check_netlist.tcl $@ || { rm -f $@; exit 1; }

# The main job: the echo transient at the typical corner (schematic), its figures printed.
run: netlists
	signoff sim $(CONFIG) tgc --corner tt

unit:
	tclsh tests/test_lzmeas.tcl
	tclsh tests/test_check_netlist.tcl
	tclsh tests/test_ctl.tcl

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
