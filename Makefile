PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := outphase_drv outphase_pa outphase_bias outphase_det
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/outphase_reg.spice

.PHONY: all test signoff table clean

all: $(NETLISTS) build/layout/outphase_core.gds build/netlist/outphase_core.spice build/pex/outphase_core.spice

# xschem needs its own folder under HOME, and undo in memory when several run at once
build/netlist/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	grep -q '^\.subckt $* ' $@

include rtl/Makefile.inc
include layout/Makefile.inc

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/outphase.toml

# spec/table.md from the last full run, committed with the figures of the README
table:
	python3 -m meas.table build/signoff/outphase spec/table.md

clean:
	rm -rf build
