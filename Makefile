# LUZIA receive channel: build and checks.
#   make run    netlists the leaf cells, draws lz_core and runs the main job: the echo transient at tt
#   make layout draws lz_core in Magic (layout/lz_core.tcl) into build/gds/lz_core.gds
#   make layout-png  redraws doc/lz_core_layout.png from it (committed)
#   make model  compiles the Verilog-A model (model/luzia_tgc.va) with OpenVAF
#   make test   what CI runs: the measurement scripts' tests, then the whole sign-off run
#   make crossings  each block's shortest bench at four crossings, outside CI (doc/crossings.rst)
#   make drift  the window's drift at a fixed trim from 0 to 85 C, outside CI (doc/drift.rst)
#   make plots  the datasheet's plots (doc/plots/*.png) from runs at tt, outside CI
# Needs xschem, ngspice, tclsh, magic, openvaf, klayout's Python module and signoff on PATH and PDK_ROOT
# set to the kit folder (/opt/pdk here); .ci/run checks for each.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lz_bias lz_input lz_vga lz_buffer lz_fbnet lz_replica lz_ramp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/luzia.toml
CORE_CONFIG := signoff/luzia_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout layout-png model run test unit signoff crossings drift plots clean

all: netlists layout model

netlists: $(NETLISTS) build/netlist/lz_core.spice

layout: build/gds/lz_core.gds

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

# lz_core is an xschem cell over lz_fbnet, lz_replica and lz_ramp, so its netlist holds all four
# subcircuits; xschem finds the three symbols in xschem/.
build/netlist/lz_core.spice: xschem/lz_core.sch xschem/lz_core.sym $(foreach c,lz_fbnet lz_replica lz_ramp,xschem/$(c).sch xschem/$(c).sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "xschem: $< -> $@"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/netlist -N lz_core.spice $< > build/netlist/lz_core.xschem.log 2>&1 \
	    || { cat build/netlist/lz_core.xschem.log; exit 1; }
	@for c in lz_core lz_fbnet lz_replica lz_ramp; do \
	    grep -q "^\.subckt $$c " $@ || { echo "$@: no .subckt $$c line"; rm -f $@; exit 1; }; done
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# The drawn core: Magic runs the script in build/gds and writes lz_core.gds there.
build/gds/lz_core.gds: layout/lz_core.tcl
	@mkdir -p build/gds
	@echo "magic: $< -> $@"
	@rm -f $@
	@cd build/gds && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/lz_core.tcl > lz_core.magic.log 2>&1 < /dev/null \
	    || { tail -20 lz_core.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/lz_core.magic.log; echo "$@: not written"; exit 1; }

# The Verilog-A model of gain against time, for the model bench (benches/model.tcl).
model: build/osdi/luzia_tgc.osdi

build/osdi/luzia_tgc.osdi: model/luzia_tgc.va
	@mkdir -p build/osdi
	@echo "openvaf: $< -> $@"
	@openvaf $< -o $@ > build/osdi/luzia_tgc.openvaf.log 2>&1 || { cat build/osdi/luzia_tgc.openvaf.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

layout-png: layout
	klayout -zz -r layout/lz_core_png.py

# The main job: the echo transient at the typical corner (lz_core extracted), its figures printed.
run: netlists layout
	signoff sim $(CONFIG) tgc --corner tt

# Each block's shortest bench once at ss 1.08 V 0 C, ff 1.08 V 85 C and with passives against
# transistors; one ngspice at a time. Outside CI.
CROSS_BENCHES := $(addprefix benches/blocks/,lz_bias_dc.sp lz_input_ac.sp lz_vga_gain.sp \
    lz_buffer_ol.sp lz_fbnet_hd3.sp lz_replica_dc.sp lz_core_startup.sp)
crossings: netlists
	tclsh tools/crossings.tcl build/crossings $(CROSS_BENCHES)

# The core's ramp trimmed at 27 C and run at 0, 27 and 85 C (schematic), outside CI. DRIFT_CORNER is
# tt (1.2 V), ss (1.08 V, res and cap wcs) or ff (1.32 V, res and cap bcs); tt logs to
# build/drift/drift.log, the others to build/drift/drift_CORNER.log.
DRIFT_CORNER ?= tt
DRIFT_SET_tt := tt typ 1.2
DRIFT_SET_ss := ss wcs 1.08
DRIFT_SET_ff := ff bcs 1.32
DRIFT_LOG := build/drift/drift$(if $(filter tt,$(DRIFT_CORNER)),,_$(DRIFT_CORNER)).log
drift: build/netlist/lz_core.spice
	@test -n "$(DRIFT_SET_$(DRIFT_CORNER))" || { echo "DRIFT_CORNER: tt, ss or ff"; exit 1; }
	@set -- $(DRIFT_SET_$(DRIFT_CORNER)); dir=build/drift/$(DRIFT_CORNER); mkdir -p $$dir; \
	    models=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models; \
	    printf '%s\n' ".lib $$models/cornerMOSlv.lib mos_$$1" ".lib $$models/cornerRES.lib res_$$2" \
	        ".lib $$models/cornerCAP.lib cap_$$2" ".temp 27" ".param vdd=$$3" \
	        ".include $(CURDIR)/build/netlist/lz_core.spice" > $$dir/corner.inc; \
	    cp benches/blocks/.spiceinit $$dir; \
	    echo "ngspice: benches/drift.sp at $(DRIFT_CORNER) -> $(DRIFT_LOG)"; \
	    (cd $$dir && PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/benches/drift.sp) > $(DRIFT_LOG) 2>&1 \
	    || { tail -20 $(DRIFT_LOG); exit 1; }
	@grep -E '^(itrim|window|drift|gain)' $(DRIFT_LOG)
	@for w in 100 50; do for t in 0 27 85; do grep -q "^window$${w}_t$${t}_us = " $(DRIFT_LOG) \
	    || { echo "$(DRIFT_LOG): no window$${w}_t$${t}_us"; exit 1; }; done; done

# The datasheet's plots, outside CI: noise spectrum and harmonics against level from runs at tt,
# the loop over the corners from the last whole run (make signoff) where there is one, |Zt|
# from the model bench at tt. HD_LEVELS are output levels at OUT in mVpp. A run that misses a row
# does not stop the plots: signoff sim exits 1 then, and HD3 past 200 mVpp may miss.
HD_LEVELS := 50,100,200,300
plots: netlists layout model
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	-signoff sim $(CONFIG) noise --corner tt --samples 0
	-signoff sim $(CONFIG) hd3 --corner tt --samples 0 -j 2 --at vopp_mv=$(HD_LEVELS)
	-signoff sim $(CONFIG) model --corner tt --samples 0
	tclsh tools/plots.tcl

unit:
	tclsh tests/test_lzmeas.tcl
	tclsh tests/test_check_netlist.tcl
	tclsh tests/test_ctl.tcl
	tclsh tests/test_scripts.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_cmdbench.tcl

# Both configurations run whatever the first one gives; the make fails if either fails.
signoff: netlists layout model
	@status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE_CONFIG) || status=1; exit $$status

test: unit signoff

clean:
	rm -rf build
