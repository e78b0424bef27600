CELLS := tia_input tia_pair tia_tail tia_replica tia_rd1 tia_rd2 tia_feedback tia_cf tia_cvb tia_cnb tia_load
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT ?= klayout
MORGM := target/debug/morgm
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all pass1 tables test repeat views caps antenna wiring clean

NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice

all: build/gds/tia_core.gds $(CELLS:%=build/gds/%.gds) $(NETLISTS)

$(MORGM): $(SOURCES)
	cargo build --locked
	touch $@

# LEAVES of every unit and dummy that the arrays place
build/layout/leaves.json: build/netlist/tia_core.spice layout/arrays.toml $(MORGM)
	$(MORGM) leaves --out $@

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two KLayout runs that start together (the faults check builds copies at once) can
# delete each other's files. Each tree gets a temporary folder of its own.
build/layout/leaves.gds: build/layout/leaves.json layout/leaves.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/leaves.py \
		-rd leaves=build/layout/leaves.json -rd gds=$@ -rd pins=build/layout/leaves.pins.json

# SIZING, PASS 1
# Pass 1 reads no layout estimate. It also rewrites the schematic test decks in tests/cases/tia_core
# and the bandgap's VBE decks in tests/cases/bandgap, which it runs under build/runs.
pass1: build/pass1/design.toml

build/pass1/design.toml: signoff/tia.limits.toml $(wildcard tables/gmid/*.csv) tables/wells.csv $(MORGM)
	$(MORGM) size --out $@

# NETLISTS of the core, the bandgap, the block and each array's part of the core
$(NETLISTS) build/benches/design.inc &: build/pass1/design.toml layout/arrays.toml $(MORGM)
	$(MORGM) netlist --design $< --out build/netlist --benches build/benches

# ARRAYS, placed from the units of the core's netlist
build/gds/%.gds: build/layout/leaves.gds build/netlist/tia_core.spice layout/arrays.toml $(MORGM)
	$(MORGM) tile $*

# THE CORE, its arrays placed in the floorplan and the nets between them routed, with the
# tiler's parasitic estimate of every net from the kit's Magic values
build/gds/tia_core.gds build/pass1/layout/tia_core.parasitics.json &: build/layout/leaves.gds build/netlist/tia_core.spice layout/arrays.toml layout/floorplan.toml $(MORGM)
	$(MORGM) core

# WELLS
# Sizing reads the committed tables/wells.csv, the wells that the tiler draws on t and nd at every
# pair unit of the grid. This is the fresh table that signoff holds the committed copy to.
build/tables/wells.csv: build/layout/leaves.gds layout/arrays.toml $(MORGM)
	$(MORGM) wells --out $@

# The wells drawn for the design must be the ones its sizing used. This is a test and not part of
# the build, so that a fault which draws no well still reaches signoff's LVS.
build/layout/wells.stamp: $(CELLS:%=build/gds/%.gds) build/pass1/design.toml
	$(MORGM) wells --design build/pass1/design.toml
	touch $@

# GM/ID TABLES
# Sizing reads the committed tables/gmid, so `make` runs no sweep. These are the fresh
# ones that signoff holds the committed copy to.
tables: build/tables/gmid/.stamp build/tables/wells.csv

build/tables/gmid/.stamp: signoff/tia.limits.toml $(MORGM)
	$(MORGM) gmid --limits signoff/tia.limits.toml
	touch $@

# Copies the built netlists, LEF and tables over the committed ones, which signoff holds equal.
views: all tables
	mkdir -p netlist lef tables/gmid
	mkdir -p design/pass1
	cp $(NETLISTS) netlist/
	cp $(CELLS:%=build/lef/%.lef) build/lef/tia_core.lef lef/
	cp build/tables/gmid/*.csv tables/gmid/
	cp build/tables/wells.csv tables/
	cp build/pass1/design.toml design/pass1/

test:
	cargo test --locked
	$(MAKE) all tables
	$(MAKE) build/layout/wells.stamp
	$(MAKE) antenna
	$(MAKE) wiring
	$(MAKE) repeat
	signoff run signoff/tia.toml
	$(MORGM) verify

# Sizes, netlists and tiles a second time from nothing, and requires byte-equal files.
repeat: all
	rm -rf build/repeat
	mkdir -p build/repeat
	cp build/netlist/*.spice build/pass1/design.toml build/gds/*.gds build/lef/*.lef build/pass1/layout/*.parasitics.json build/repeat/
	rm -rf build/pass1 build/runs build/netlist build/gds build/lef build/layout
	$(MAKE) all
	for file in build/repeat/*.spice; do cmp $$file build/netlist/$$(basename $$file) || exit 1; done
	for file in build/repeat/*.gds; do cmp $$file build/gds/$$(basename $$file) || exit 1; done
	for file in build/repeat/*.lef; do cmp $$file build/lef/$$(basename $$file) || exit 1; done
	cmp build/repeat/design.toml build/pass1/design.toml
	cmp build/repeat/tia_core.parasitics.json build/pass1/layout/tia_core.parasitics.json

# ANTENNA RULES on the core, which signoff does not run. With --antenna_only the kit's script
# writes a dated folder where it is started, so it starts in an emptied folder of build/.
antenna: build/gds/tia_core.gds
	rm -rf build/antenna
	mkdir -p build/antenna
	cd build/antenna && python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=../gds/tia_core.gds --topcell=tia_core --antenna_only
	$(MORGM) antenna build/antenna

# WIRING: the tiler's estimate of in, x, out and t against Magic's extraction of the same GDS,
# each within 0.67 to 1.5. The table goes to build/wiring.md, which doc/tia_core.md quotes.
wiring: build/gds/tia_core.gds build/pass1/layout/tia_core.parasitics.json
	signoff extract signoff/tia.toml tia_core
	$(MORGM) wiring > build/wiring.md || { cat build/wiring.md; exit 1; }
	cat build/wiring.md

# CAPACITANCE of in, x and out inside each array, schematic against Magic's extraction, at the
# slow corner's operating point of the design. Not part of the build; doc/tia_core.md quotes it.
caps: all
	signoff extract signoff/tia.toml $(CELLS)
	$(MORGM) caps | tee build/caps.md

clean:
	rm -rf build
