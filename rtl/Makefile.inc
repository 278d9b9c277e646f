PDK_ROOT ?= /opt/pdk
REG_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/rtl/outphase_reg.json: rtl/outphase_reg.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/rtl/outphase_reg.log -c rtl/synth.tcl

build/netlist/outphase_reg.spice: build/rtl/outphase_reg.json rtl/spice_netlist.py $(REG_CELLS_SPICE)
	mkdir -p build/netlist
	PDK_ROOT=$(PDK_ROOT) python3 rtl/spice_netlist.py --cells $(REG_CELLS_SPICE) $< $@

.PHONY: outphase_reg
outphase_reg: build/netlist/outphase_reg.spice
