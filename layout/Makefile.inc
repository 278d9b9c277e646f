MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/outphase_core.gds build/netlist/outphase_core.spice build/pex/outphase_core.spice

# the script writes its GDS, and its pins' layers and widths for the datasheet, into the folder it
# runs in; the old ones go first so a failed run leaves none
build/layout/outphase_core.gds: layout/outphase_core.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/outphase_core.pins
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/outphase_core.tcl \
		< /dev/null > outphase_core.log 2>&1
	test -s $@ && test -s build/layout/outphase_core.pins

# schematic of the core for LVS: the two leaf netlists and the level above them
build/netlist/outphase_core.spice: build/netlist/outphase_drv.spice build/netlist/outphase_pa.spice \
		spice/outphase_core.spice
	cat $^ > $@
	grep -q '^\.subckt outphase_core ' $@

# the netlist that the benches simulate, with the schematic's names on its nets for probes
build/pex/outphase_core.spice: build/layout/outphase_core.gds build/netlist/outphase_core.spice \
		layout/extract.tcl layout/names.tcl
	mkdir -p build/pex
	rm -f build/pex/merged.spice $@
	cd build/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl \
		< /dev/null > extract.log 2>&1
	cd build/pex && PDK_ROOT=$(PDK_ROOT) netgen -batch source ../../layout/names.tcl \
		< /dev/null > names.log 2>&1
	grep -q '^\.subckt outphase_core ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv vss$$' $@
