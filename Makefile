CELLS := tia_input tia_pair tia_tail tia_feedback
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT ?= klayout
MORGM := target/debug/morgm
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all tables test views clean

all: $(CELLS:%=build/gds/%.gds)

$(MORGM): $(SOURCES)
	cargo build --locked
	touch $@

# NETLISTS AND LEAVES
build/netlist/.stamp: layout/arrays.toml $(MORGM)
	$(MORGM) netlist --arrays layout/arrays.toml --out build/netlist
	touch $@

build/layout/leaves.json: build/netlist/.stamp
	$(MORGM) leaves --out $@

build/layout/leaves.gds: build/layout/leaves.json layout/leaves.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/leaves.py \
		-rd leaves=build/layout/leaves.json -rd gds=$@ -rd pins=build/layout/leaves.pins.json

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
	cp $(CELLS:%=build/netlist/%.spice) netlist/
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/tables/gmid/*.csv tables/gmid/

test:
	cargo test --locked
	$(MAKE) all tables
	signoff run signoff/tia.toml

clean:
	rm -rf build
