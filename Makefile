PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := outphase_drv outphase_pa outphase_bias outphase_det
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/outphase_reg.spice

.PHONY: all test signoff table datasheet crossings mismatch spread rc rc-slow flow clean

all: $(NETLISTS) build/netlist/outphase_core.spice layout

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

# outside ci: the shortest testbench of each block at the crossings of the ranges, and amam
# over 30 fixed-seed mismatch samples at the corners that ci does not sample; doc/crossings.rst
# and doc/mismatch.rst keep the figures of the last runs
CROSSINGS := ff_hot_low,ss_low_passives,ff_high_passives,ff_hot_high
CROSSING_BENCHES := pout stab start tx det
JOBS ?= 4

crossings: all
	mkdir -p build
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
			--out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 || status=1; \
		cat build/crossings.$$bench.log; \
	done; exit $$status

mismatch: all
	mkdir -p build
	signoff sim benches/mismatch.toml amam --corner ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/mismatch > build/mismatch.log 2>&1; \
		status=$$?; cat build/mismatch.log; exit $$status

# outside ci: each driver and stage device's share of the delay spread between the branches at
# ss_cold_low, a threshold or value step on one device of branch a at a time; doc/delay_spread.rst
# keeps the table of the last run
spread: all
	mkdir -p build
	signoff sim benches/spread.toml spread --corner ss_cold_low -j $(JOBS) --out build/spread > build/spread.log 2>&1; \
		status=$$?; cat build/spread.log; cat build/spread/spec/spread/ss_cold_low/spread.txt || status=1; exit $$status

# outside ci: pout and amam at ff_cold on signoff's resistance and capacitance extraction of the
# core (benches/rc.toml), each into build/rc/BENCH; make -j 2 rc runs the two at once, and
# doc/supply_currents.rst keeps the figures of the last run beside the capacitance-only ones
rc: rc-pout rc-amam

rc-%: all
	mkdir -p build
	signoff sim benches/rc.toml $* --corner ff_cold --out build/rc/$* > build/rc.$*.log 2>&1; \
		status=$$?; cat build/rc.$*.log; exit $$status

# outside ci: amam at the slow corners on the same extraction, the wiring's share of AM-AM against
# the capacitance-only figures of the same corners; doc/wiring_share.rst keeps the last run
rc-slow: all
	mkdir -p build
	signoff sim benches/rc.toml amam --corner ss_cold_low,ss_hot -j 2 --out build/rc/slow > build/rc.slow.log 2>&1; \
		status=$$?; cat build/rc.slow.log; exit $$status

# the register's OpenROAD flow by hand, as the flow testbench runs it in ci
flow:
	rm -rf build/flow
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow python3 -m meas.flow

# spec/table.md from the last full run, committed with the figures of the README
table:
	python3 -m meas.table build/signoff/outphase spec/table.md

# the datasheet's curves and characteristics from the last run of both configurations
datasheet:
	python3 doc/plot_datasheet.py build/signoff

clean:
	rm -rf build

# outside ci: the wiring's share of AM-AM, on copies of signoff's resistance and capacitance
# extraction of the core with one group of nets shorted at a time, beside the unshorted copy and
# the capacitance-only extraction, with the short deck at phi 0 and 70 deg; make -j 4 wiring runs
# four at once, and doc/wiring_share.rst keeps the table of the last run
WIRING_GROUPS := supplies stage_gates taper_gates stage_outputs driver_inputs self_bias nand_series all
WIRING_VARIANTS := conly rc $(WIRING_GROUPS)
WIRING_CORNER ?= ss_cold_low
WIRING_BENCH ?= wiring

.PHONY: wiring
wiring: $(WIRING_VARIANTS:%=build/wiring/%.log)
	python3 -m meas.wiring --table build/wiring $(WIRING_BENCH) $(WIRING_VARIANTS)

build/wiring/extracted/outphase_core.spice: build/layout/outphase_core.gds build/netlist/outphase_core.spice
	mkdir -p build/wiring
	signoff extract benches/rc.toml outphase_core --out build/wiring/extract --to build/wiring/extracted \
		> build/wiring/extract.log 2>&1

build/wiring/conly/outphase_core.spice: build/pex/outphase_core.spice layout/wiring.py
	mkdir -p build/wiring
	python3 layout/wiring.py $< $@ > build/wiring/conly.probes

build/wiring/rc/outphase_core.spice: build/wiring/extracted/outphase_core.spice layout/wiring.py
	mkdir -p build/wiring
	python3 layout/wiring.py $< $@ > build/wiring/rc.probes

$(WIRING_GROUPS:%=build/wiring/%/outphase_core.spice): build/wiring/%/outphase_core.spice: \
		build/wiring/extracted/outphase_core.spice layout/wiring.py
	mkdir -p build/wiring
	python3 layout/wiring.py $< $@ --short $* --probes-from $< > build/wiring/$*.probes

build/wiring/%.log: build/wiring/%/outphase_core.spice benches/wiring.toml | $(NETLISTS)
	signoff sim benches/wiring.toml $(WIRING_BENCH) --corner $(WIRING_CORNER) -D variant=$* -j 1 \
		--out build/wiring/$*/run > $@.part 2>&1; status=$$?; cat $@.part; \
		if [ $$status = 0 ]; then mv $@.part $@; fi; exit $$status
