CELLS := tia_input tia_pair tia_tail tia_feedback
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT ?= klayout
MORGM := target/debug/morgm
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all pass1 tables test repeat views clean

all: $(CELLS:%=build/gds/%.gds) build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice

$(MORGM): $(SOURCES)
	cargo build --locked
	touch $@

# NETLISTS AND LEAVES
build/netlist/.stamp: layout/arrays.toml $(MORGM)
	$(MORGM) netlist --arrays layout/arrays.toml --out build/netlist
	touch $@

build/layout/leaves.json: build/netlist/.stamp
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

build/pass1/design.toml: signoff/tia.limits.toml $(wildcard tables/gmid/*.csv) $(MORGM)
	$(MORGM) size --out $@

build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice build/benches/design.inc &: build/pass1/design.toml $(MORGM)
	$(MORGM) netlist --design $< --out build/netlist --benches build/benches

# ARRAYS
build/gds/%.gds: build/layout/leaves.gds build/netlist/.stamp $(MORGM)
	$(MORGM) tile $*

# GM/ID TABLES
# Sizing reads the committed tables/gmid, so `make` runs no sweep. These are the fresh
# ones that signoff holds the committed copy to.
tables: build/tables/gmid/.stamp

build/tables/gmid/.stamp: signoff/tia.limits.toml $(MORGM)
	$(MORGM) gmid --limits signoff/tia.limits.toml
	touch $@

# Copies the built netlists, LEF and tables over the committed ones, which signoff holds equal.
views: all tables
	mkdir -p netlist lef tables/gmid
	mkdir -p design/pass1
	cp $(CELLS:%=build/netlist/%.spice) build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice netlist/
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/tables/gmid/*.csv tables/gmid/
	cp build/pass1/design.toml design/pass1/

test:
	cargo test --locked
	$(MAKE) all tables
	$(MAKE) repeat
	signoff run signoff/tia.toml
	$(MORGM) verify

# Sizes and netlists a second time from nothing, and requires byte-equal files.
repeat: all
	rm -rf build/repeat
	mkdir -p build/repeat
	cp build/netlist/*.spice build/pass1/design.toml build/repeat/
	rm -rf build/pass1 build/runs build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice
	$(MAKE) all
	for file in build/repeat/*.spice; do cmp $$file build/netlist/$$(basename $$file) || exit 1; done
	cmp build/repeat/design.toml build/pass1/design.toml

clean:
	rm -rf build
