PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := transmission_gate_demo differential_pair_demo guard_ring_demo capacitor_array_demo buffer
# cells with MOS gates, which the guard-ring rule checks
RING_CELLS := $(filter-out capacitor_array_demo,$(CELLS))
# cells with a hand netlist and no layout yet
SCHEMATIC_CELLS := clock_ring biquad_core biquad_lpf
# capacitor arrays of the placement cases, drawn and signed off like the cells
ARRAY_CASES := capacitor_array_odd_even capacitor_array_no_rings capacitor_array_two_rings
PACKAGE := $(wildcard tcl/diobiquad/*.tcl)

.PHONY: all layouts netlists guard_rings test cost clean
.DELETE_ON_ERROR:

all: layouts netlists

layouts: $(CELLS:%=build/gds/%.gds) $(ARRAY_CASES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/build.tcl design/sizes.tcl $(PACKAGE)
	@rm -rf build/mag/$*
	@mkdir -p build/gds build/mag/$*
	cd build/mag/$* && CELL=$* DIOBIQUAD_ROOT=$(CURDIR) $(MAGIC) $(CURDIR)/layout/build.tcl </dev/null >build.log 2>&1 \
		|| { tail -20 build.log; exit 1; }
	@test -s $@

$(ARRAY_CASES:%=build/gds/%.gds): build/gds/%.gds: tests/cases/capacitor_array_case.tcl \
		tests/cases/capacitor_array_cases.tcl layout/build.tcl design/sizes.tcl $(PACKAGE)
	@rm -rf build/mag/$*
	@mkdir -p build/gds build/mag/$*
	cd build/mag/$* && CELL=$* DIOBIQUAD_ROOT=$(CURDIR) LAYOUT_SCRIPT=$(CURDIR)/$< \
		$(MAGIC) $(CURDIR)/layout/build.tcl </dev/null >build.log 2>&1 || { tail -20 build.log; exit 1; }
	@test -s $@

netlists: $(CELLS:%=build/netlist/%.spice) $(SCHEMATIC_CELLS:%=build/netlist/%.spice) build/netlist/core.check \
	$(ARRAY_CASES:%=build/netlist/%.spice)

$(ARRAY_CASES:%=build/netlist/%.spice): build/netlist/%.spice: tests/cases/capacitor_array_case_netlist.tcl \
		tests/cases/capacitor_array_cases.tcl
	@mkdir -p build/netlist
	tclsh $< $* >$@

build/netlist/%.spice: netlist/%.spice design/sizes.tcl design/check_sizes.tcl design/spice_lines.tcl
	@mkdir -p build/netlist
	tclsh design/check_sizes.tcl $< design/sizes.tcl
	cp $< $@

# the core fixture of the benches against biquad_core, and the ring's
# phases against the core's in biquad_lpf
CORE_SOURCES := bench/core_fixture.spice bench/core_capacitors.spice netlist/biquad_core.spice \
	netlist/clock_ring.spice netlist/biquad_lpf.spice
build/netlist/core.check: $(CORE_SOURCES) design/check_core.tcl design/spice_lines.tcl
	@mkdir -p build/netlist
	tclsh design/check_core.tcl $(CORE_SOURCES) >$@.log 2>&1 || { cat $@.log; exit 1; }
	@mv $@.log $@

guard_rings: $(RING_CELLS:%=build/rules/%.guard_ring)

build/rules/%.guard_ring: build/gds/%.gds rules/guard_ring_check.py
	@mkdir -p build/rules
	python3 rules/guard_ring_check.py $< --top $* >$@.log 2>&1 || { cat $@.log; exit 1; }
	@mv $@.log $@

test: all guard_rings
	bash tests/run
	signoff run signoff/biquad_lpf.toml

# simulation cost of the whole filter against its core on ideal phases; a
# benchmark that gates nothing
cost: netlists
	signoff sim signoff/cost.toml cost --schematic --corner tt

clean:
	rm -rf build
