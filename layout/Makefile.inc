MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := outphase_core outphase_bias outphase_det

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/pex/%.spice)

# each script writes its GDS, and its pins' layers and widths for the datasheet, into the folder
# it runs in; the old ones go first so a failed run leaves none
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.pins
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
		< /dev/null > $*.log 2>&1
	test -s $@ && test -s build/layout/$*.pins

# schematic of the core for LVS: the two leaf netlists and the level above them
build/netlist/outphase_core.spice: build/netlist/outphase_drv.spice build/netlist/outphase_pa.spice \
		spice/outphase_core.spice
	cat $^ > $@
	grep -q '^\.subckt outphase_core ' $@

# the netlist that the benches simulate, with the schematic's names on its nets for probes and
# the schematic's ports in their order
build/pex/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.tcl layout/names.tcl
	rm -rf build/pex/$* $@
	mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl \
		< /dev/null > extract.log 2>&1
	cd build/pex/$* && CELL=$* PDK_ROOT=$(PDK_ROOT) netgen -batch source ../../../layout/names.tcl \
		< /dev/null > names.log 2>&1
	test "$$(grep '^\.subckt $* ' $@)" = "$$(grep '^\.subckt $* ' build/netlist/$*.spice)"
