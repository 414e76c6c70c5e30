PYTHON ?= python3
CONFIG := signoff/henmark_trip.toml
CORE_CONFIG := signoff/sense_core.toml
DOUBLER_CONFIG := signoff/doubler.toml
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all logic flow layout merged snapshot seq tables test signoff sense-core doubler pending check run vstore-sweep crossings harvest-sweep plots clean

all: logic merged layout

# LOGIC
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/refresh_seq/base
FLOW_SOURCES := rtl/refresh_seq.sv $(wildcard flow/*)
SEQ_PORTS := GCLK,REFRESH,RST_N,SAMPLE,CLEAR,HOLD

logic: build/spice/refresh_seq.spice
flow: $(FLOW_RESULTS)/6_final.odb

# The stock flow runs from an empty work folder, so no stage of an older run is reused. MAKEFLAGS
# is dropped so that variables set on this make's command line never reach the flow.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MFLAGS make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	test -f $(FLOW_RESULTS)/6_final.gds

$(FLOW_WORK)/refresh_seq.v: $(FLOW_RESULTS)/6_final.odb tools/write_netlist.tcl
	FINAL_ODB=$< FINAL_NETLIST=$@ openroad -no_init -exit tools/write_netlist.tcl > $(FLOW_WORK)/write_netlist.log 2>&1 \
	  || { cat $(FLOW_WORK)/write_netlist.log; exit 1; }

build/spice/refresh_seq.spice: $(FLOW_WORK)/refresh_seq.v tools/netlist_to_spice.py
	mkdir -p build/spice
	$(PYTHON) tools/netlist_to_spice.py --ports $(SEQ_PORTS) $< $(CELLS_SPICE) $(LIBERTY) $@

# Transistor-level check of the sequencer netlist and its clock gate at typical, outside sign-off
seq: logic
	rm -rf build/seq && mkdir -p build/seq && cp benches/seq.sp build/seq/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/seq/
	sed -i 's|\.\./build/spice/|../spice/|; s|\.\./cells/|../../cells/|' build/seq/seq.sp
	cd build/seq && PDK=ihp-sg13g2 ngspice -b seq.sp | grep -E '^[a-z_]+ = '

# SENSING CORE LAYOUT
CORE_CELLS := cap_array bias_mirror comparator
CORE_SCRIPTS := layout/sense_core.py layout/comparator_cell.py layout/shapes.py
layout: $(CORE_CELLS:%=build/gds/%.gds)

# The PCell list of a cell is only replaced when it changes, so an edit elsewhere in the scripts does not
# redraw every PCell.
$(CORE_CELLS:%=build/pcell/%.list): build/pcell/%.list: $(CORE_SCRIPTS)
	mkdir -p build/pcell
	$(PYTHON) layout/sense_core.py --list $* > $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# IHP PCells run one at a time in KLayout, with the kit's technology on KLAYOUT_PATH. The order-only
# prerequisites keep make -j from starting two cells' PCells together.
$(CORE_CELLS:%=build/pcell/%.done): build/pcell/%.done: build/pcell/%.list layout/pcell.py
	while read name kind parameters; do \
	  KLAYOUT_PATH=$(KLAYOUT_KIT) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache PCELL=$$kind \
	  PCELL_PARAMS="$$parameters" PCELL_GDS=build/pcell/$$name.gds klayout -zz -r layout/pcell.py || exit 1; \
	done < $<
	touch $@

build/pcell/bias_mirror.done: | build/pcell/cap_array.done
build/pcell/comparator.done: | build/pcell/bias_mirror.done

$(CORE_CELLS:%=build/gds/%.gds): build/gds/%.gds: build/pcell/%.done $(CORE_SCRIPTS)
	$(PYTHON) layout/sense_core.py --pcells build/pcell --output build/gds $*

build/gds/comparator.gds: cells/comparator.spice

# DOUBLER LAYOUT
DOUBLER_SCRIPTS := layout/doubler_cell.py layout/shapes.py
layout: build/gds/doubler.gds

build/pcell/doubler.list: $(DOUBLER_SCRIPTS)
	mkdir -p build/pcell
	$(PYTHON) layout/doubler_cell.py --list > $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

build/pcell/doubler.done: build/pcell/doubler.list layout/pcell.py | build/pcell/comparator.done
	while read name kind parameters; do \
	  KLAYOUT_PATH=$(KLAYOUT_KIT) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache PCELL=$$kind \
	  PCELL_PARAMS="$$parameters" PCELL_GDS=build/pcell/$$name.gds klayout -zz -r layout/pcell.py || exit 1; \
	done < $<
	touch $@

build/gds/doubler.gds: build/pcell/doubler.done $(DOUBLER_SCRIPTS) cells/doubler.spice cells/doubler_wells.spice
	$(PYTHON) layout/doubler_cell.py --pcells build/pcell --output build/gds

# Parallel units merged into one device per plate pair, so VDIV holds in long transients.
merged: build/merged/cap_array.spice

build/extracted/cap_array.spice: build/gds/cap_array.gds cells/cap_array.spice
	signoff extract -D merged= $(CORE_CONFIG) cap_array

build/merged/cap_array.spice: build/extracted/cap_array.spice tools/merge_units.py
	$(PYTHON) tools/merge_units.py $< $@

snapshot: $(CORE_CELLS:%=doc/%.png) doc/doubler.png doc/sense_core_view.png

doc/cap_array.png: SNAPSHOT_SIZE = 900x540
doc/bias_mirror.png: SNAPSHOT_SIZE = 480x480
doc/comparator.png: SNAPSHOT_SIZE = 1000x200
doc/doubler.png: SNAPSHOT_SIZE = 480x340
doc/sense_core_view.png: SNAPSHOT_SIZE = 640x400

build/gds/sense_core_view.gds: $(CORE_CELLS:%=build/gds/%.gds) layout/sense_core_view.py
	$(PYTHON) layout/sense_core_view.py --gds build/gds --output $@

doc/%.png: build/gds/%.gds layout/snapshot.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) SNAPSHOT_GDS=$< SNAPSHOT_PNG=$@ SNAPSHOT_SIZE=$(SNAPSHOT_SIZE) klayout -zz -r layout/snapshot.py

# DEVICE TABLES
tables:
	$(PYTHON) tools/gmid.py

# TESTS
test: logic
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: logic merged layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(DOUBLER_CONFIG)

sense-core: merged layout
	signoff run $(CORE_CONFIG)

doubler: build/gds/doubler.gds
	signoff run $(DOUBLER_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
check: tables test merged layout
	status=0; signoff run $(CONFIG) || status=$$?; signoff run $(CORE_CONFIG) || status=$$?; \
	signoff run $(DOUBLER_CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# WHOLE MACRO AT TYPICAL
run: logic merged layout
	signoff sim $(CONFIG) ramp --corner typical
	signoff sim $(CONFIG) harvest --corner typical

# OUTSIDE CI
# Ramp with VSTORE precharged low, mid and above the falling threshold (storage full).
vstore-sweep: logic merged layout
	signoff sim $(CONFIG) ramp --corner typical --at vstore_start=0,1.5,2.9

# Shortest bench of each block at the crossings of benches/crossings.toml, one run at a time.
CROSSINGS := ss_hot ff_cold ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := doubler_dc divider hysteresis injection lshift hswitch
crossings: logic merged layout
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner | grep -E '^(row|[a-z_]+ [a-z_]+:)' || exit 1; \
	done; done

# Model: the harvest bench's 20 periods against the transistors' figures at typical, then net power against D
# with VSTORE held at 2.0 V. The plot is drawn from whatever the sweep wrote, failed records included, and the
# target still fails when a record did.
HARVEST_TRANSISTORS := --transistor-cycles 39 --transistor-gain-mv 36.74
HARVEST_BOUNDS := --cycle-bound 0.1 --gain-bound 0.2
harvest-sweep:
	mkdir -p build/harvest
	$(PYTHON) -m model.harvest bench $(HARVEST_TRANSISTORS) $(HARVEST_BOUNDS)
	status=0; $(PYTHON) -m model.harvest sweep --output build/harvest/sweep.csv || status=$$?; \
	$(PYTHON) -m tools.plot_harvest build/harvest/sweep.csv doc/harvest_sweep.png && exit $$status

# Datasheet plots from the plot benches of benches/plots.toml at the sign-off corners and, for the trip
# point, the crossings, two runs at a time.
plots: logic merged layout doc/sense_core_view.png
	$(PYTHON) -m tools.plots --build build/plots --doc doc -j 2

clean:
	rm -rf build
