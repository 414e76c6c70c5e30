PYTHON ?= python3
CONFIG := signoff/henmark_trip.toml
CORE_CONFIG := signoff/sense_core.toml
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all logic layout merged snapshot seq tables test signoff sense-core pending check run vstore-sweep crossings clean

all: logic merged

# LOGIC
logic: build/spice/refresh_seq.spice

build/synth/refresh_seq.v: rtl/refresh_seq.sv tools/synth_refresh_seq.tcl
	mkdir -p build/synth
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c tools/synth_refresh_seq.tcl

build/spice/refresh_seq.spice: build/synth/refresh_seq.v tools/netlist_to_spice.py
	mkdir -p build/spice
	$(PYTHON) tools/netlist_to_spice.py build/synth/refresh_seq.v $(CELLS_SPICE) $(LIBERTY) $@

# Transistor-level check of the sequencer netlist at typical, outside sign-off
seq: logic
	rm -rf build/seq && mkdir -p build/seq && cp benches/seq.sp build/seq/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/seq/
	sed -i 's|\.\./build/spice/|../spice/|' build/seq/seq.sp
	cd build/seq && PDK=ihp-sg13g2 ngspice -b seq.sp | grep -E '^[a-z_]+ = '

# SENSING CORE LAYOUT
layout: build/gds/cap_array.gds

# IHP PCells run one at a time in KLayout, with the kit's technology on KLAYOUT_PATH.
build/pcell/cmim_unit.gds: layout/cmim_unit.py
	mkdir -p build/pcell
	KLAYOUT_PATH=$(KLAYOUT_KIT) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache UNIT_GDS=$@ klayout -zz -r layout/cmim_unit.py

build/gds/cap_array.gds: layout/sense_core.py build/pcell/cmim_unit.gds
	$(PYTHON) layout/sense_core.py --unit build/pcell/cmim_unit.gds --output build/gds

# Parallel units merged into one device per plate pair, so VDIV holds in long transients.
merged: build/merged/cap_array.spice

build/extracted/cap_array.spice: build/gds/cap_array.gds cells/cap_array.spice
	signoff extract -D merged= $(CORE_CONFIG) cap_array

build/merged/cap_array.spice: build/extracted/cap_array.spice tools/merge_units.py
	$(PYTHON) tools/merge_units.py $< $@

snapshot: doc/cap_array.png

doc/cap_array.png: build/gds/cap_array.gds layout/snapshot.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) SNAPSHOT_GDS=$< SNAPSHOT_PNG=$@ klayout -zz -r layout/snapshot.py

# DEVICE TABLES
tables:
	$(PYTHON) tools/gmid.py

# TESTS
test: logic
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: logic merged
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

sense-core: merged
	signoff run $(CORE_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
check: tables test merged
	status=0; signoff run $(CONFIG) || status=$$?; signoff run $(CORE_CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# WHOLE MACRO AT TYPICAL
run: logic
	signoff sim $(CONFIG) ramp --corner typical
	signoff sim $(CONFIG) harvest --corner typical

# OUTSIDE CI
# Ramp with VSTORE precharged low, mid and above the falling threshold (storage full).
vstore-sweep: logic
	signoff sim $(CONFIG) ramp --corner typical --at vstore_start=0,1.5,2.9

# Shortest bench of each block at the crossings of benches/crossings.toml, one run at a time.
CROSSINGS := ss_hot ff_cold ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := doubler_dc divider hysteresis injection lshift hswitch
crossings: logic
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner | grep -E '^(row|[a-z_]+ [a-z_]+:)' || exit 1; \
	done; done

clean:
	rm -rf build
