CELLS := tia_input tia_pair tia_tail tia_replica tia_rd1 tia_rd2 tia_feedback tia_cf tia_cvb tia_cnb tia_load
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT ?= klayout
MORGM := target/debug/morgm
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all pass1 pass2 from-design budget tables test repeat views caps antenna wiring shorted clean

NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/tia.spice build/netlist/tia_core.spice build/netlist/bandgap.spice
PASS1_NETLISTS := $(NETLISTS:build/%=build/pass1/%)
PASS2_NETLISTS := $(NETLISTS:build/%=build/pass2/%)

# The build runs pass 1, the layout of pass 1, pass 2, and then the netlist and layout of pass 2,
# each its own target. Pass 2 runs twice: first on pass 1's layout into build/pass2, then on the
# layout of that first run into build/, because the scaled estimate of an array drawn at other
# units reads its fixed part low once pass 2 moves far from pass 1. Pass 1's tree is build/pass1
# (design.toml, netlist, layout, gds, lef), the first run's build/pass2, and the final one's
# build/ (design/tia.toml, netlist, layout, gds, lef), so no estimate of one run is ever read as
# another's.
all: build/gds/tia_core.gds $(CELLS:%=build/gds/%.gds) $(NETLISTS)

$(MORGM): $(SOURCES)
	cargo build --locked
	touch $@

# SIZING, PASS 1
# Pass 1 reads no layout estimate: the schematic form's tables and a wiring allowance. It also
# rewrites the schematic test decks in tests/cases/tia_core and the bandgap's VBE decks in
# tests/cases/bandgap, which it runs under build/runs.
pass1: build/pass1/design.toml

build/pass1/design.toml: signoff/tia.limits.toml $(wildcard tables/gmid/*.csv) tables/wells.csv $(MORGM)
	$(MORGM) size --out $@

# NETLISTS of the core, the bandgap, the block and each array's part of the core, in a pass's tree
$(PASS1_NETLISTS) &: build/pass1/design.toml layout/arrays.toml $(MORGM)
	$(MORGM) netlist --design $< --pass build/pass1

# LEAVES of every unit and dummy that the arrays place, and the gm/ID tables' reference leaves
LEAVES := build/pass1/layout/leaves.json build/pass2/layout/leaves.json build/layout/leaves.json
$(LEAVES): %/layout/leaves.json: %/netlist/tia_core.spice layout/arrays.toml $(MORGM)
	$(MORGM) leaves --pass $*

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two KLayout runs that start together (the faults check builds copies at once) can
# delete each other's files. Each tree gets a temporary folder of its own.
%/layout/leaves.gds: %/layout/leaves.json layout/leaves.py
	mkdir -p $*/layout/tmp
	TMPDIR=$(CURDIR)/$*/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/leaves.py \
		-rd leaves=$< -rd gds=$@ -rd pins=$*/layout/leaves.pins.json

# THE CORE OF PASS 1, its arrays placed in the floorplan and the nets between them routed, with
# the tiler's parasitic estimate of every net from the kit's Magic values
build/pass1/gds/tia_core.gds build/pass1/layout/tia_core.parasitics.json &: build/pass1/layout/leaves.gds build/pass1/netlist/tia_core.spice layout/arrays.toml layout/floorplan.toml $(MORGM)
	$(MORGM) core --pass build/pass1

# SIZING, PASS 2
# Pass 2 reads only the estimate of the layout before it, tied to that layout's netlist by its
# digest, and the extracted form's tables; it chooses every size, RF and CF again. Its first run
# reads pass 1's layout and its final run the first run's.
pass2: build/design/tia.toml

build/pass2/design.toml: build/pass1/layout/tia_core.parasitics.json build/pass1/netlist/tia_core.spice $(wildcard tables/gmid/*.csv tables/gmid/extracted/*.csv) tables/wells.csv $(MORGM)
	$(MORGM) size --estimate build/pass1/layout/tia_core.parasitics.json --netlist build/pass1/netlist/tia_core.spice --tables tables/gmid/extracted --out $@

$(PASS2_NETLISTS) &: build/pass2/design.toml layout/arrays.toml $(MORGM)
	$(MORGM) netlist --design $< --pass build/pass2

build/pass2/gds/tia_core.gds build/pass2/layout/tia_core.parasitics.json &: build/pass2/layout/leaves.gds build/pass2/netlist/tia_core.spice layout/arrays.toml layout/floorplan.toml $(MORGM)
	$(MORGM) core --pass build/pass2

build/design/tia.toml: build/pass2/layout/tia_core.parasitics.json build/pass2/netlist/tia_core.spice $(wildcard tables/gmid/*.csv tables/gmid/extracted/*.csv) tables/wells.csv $(MORGM)
	$(MORGM) size --estimate build/pass2/layout/tia_core.parasitics.json --netlist build/pass2/netlist/tia_core.spice --tables tables/gmid/extracted --out $@

# FROM THE COMMITTED DESIGN: both passes' design files are installed from design/ in place of
# sizing, and the rest of the build follows from them. The faults whose patch leaves sizing alone
# build this way. make -o neither remakes the installed files nor remakes anything on their
# account, so pass 2's tree is emptied first to keep no netlist or layout of another design.
from-design: $(MORGM)
	rm -rf build/netlist build/benches build/layout build/gds build/lef
	mkdir -p build/pass1 build/design
	cp design/pass1/design.toml build/pass1/design.toml
	cp design/design.toml build/design/tia.toml
	$(MAKE) -o build/pass1/design.toml -o build/design/tia.toml all

# WIRING BUDGETS: pass 2 on the same estimate with the wiring of each named net scaled to at most
# its budget (doc/tia_core.md, section Sizing, subsection Wiring budgets). A trial, not part of the
# build or of `make test`: it writes only build/budget (its design file, its bandgap decks and runs,
# and report.md), runs every time it is asked, and prints the wiring and the predicted figures.
BUDGET ?= in=5,x=10,out=10,t=45
budget: build/pass1/layout/tia_core.parasitics.json build/pass1/netlist/tia_core.spice $(MORGM)
	mkdir -p build/budget
	$(MORGM) size --estimate build/pass1/layout/tia_core.parasitics.json --netlist build/pass1/netlist/tia_core.spice --tables tables/gmid/extracted \
		--budget $(BUDGET) --out build/budget/tia.toml --bandgap-decks build/budget/decks --runs build/budget/runs > build/budget/report.md \
		|| { cat build/budget/report.md; exit 1; }
	cat build/budget/report.md

$(NETLISTS) build/benches/design.inc &: build/design/tia.toml layout/arrays.toml $(MORGM)
	$(MORGM) netlist --design $< --pass build

# ARRAYS of pass 2, placed from the units of the core's netlist
build/gds/%.gds: build/layout/leaves.gds build/netlist/tia_core.spice layout/arrays.toml $(MORGM)
	$(MORGM) tile $* --pass build

# THE CORE OF PASS 2, whose estimate of in, x, out and t must lie within 10% of what pass 2 read
build/gds/tia_core.gds build/layout/tia_core.parasitics.json &: build/layout/leaves.gds build/netlist/tia_core.spice build/design/tia.toml layout/arrays.toml layout/floorplan.toml $(MORGM)
	$(MORGM) core --pass build --design build/design/tia.toml

# WELLS
# Sizing reads the committed tables/wells.csv, the wells that the tiler draws on t and nd at every
# pair unit of the grid. This is the fresh table that signoff holds the committed copy to.
build/tables/wells.csv: build/layout/leaves.gds layout/arrays.toml $(MORGM)
	$(MORGM) wells --out $@

# The wells drawn for the design must be the ones its sizing used. This is a test and not part of
# the build, so that a fault which draws no well still reaches signoff's LVS.
build/layout/wells.stamp: $(CELLS:%=build/gds/%.gds) build/design/tia.toml
	$(MORGM) wells --design build/design/tia.toml
	touch $@

# GM/ID TABLES
# Sizing reads the committed tables/gmid, so `make` runs no sweep. These are the fresh
# ones that signoff holds the committed copy to.
tables: build/tables/gmid/.stamp build/tables/wells.csv

build/tables/gmid/.stamp: signoff/tia.limits.toml build/layout/leaves.gds $(MORGM)
	$(MORGM) gmid --limits signoff/tia.limits.toml --pins build/layout/leaves.pins.json
	touch $@

# Copies the built netlists, LEF and tables over the committed ones, which signoff holds equal.
views: all tables
	mkdir -p netlist lef tables/gmid/extracted
	mkdir -p design/pass1
	cp build/design/tia.toml design/design.toml
	cp $(NETLISTS) netlist/
	cp $(CELLS:%=build/lef/%.lef) build/lef/tia_core.lef lef/
	cp build/tables/gmid/*.csv tables/gmid/
	cp build/tables/gmid/extracted/*.csv tables/gmid/extracted/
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

# Sizes, netlists and tiles both passes a second time from nothing, and requires byte-equal
# design files, netlists, GDS, LEF and estimates.
REPEATED := pass1/design.toml pass2/design.toml pass2/layout/tia_core.parasitics.json design/tia.toml $(NETLISTS:build/%=%) $(PASS1_NETLISTS:build/%=%) \
	gds/tia_core.gds $(CELLS:%=gds/%.gds) pass1/gds/tia_core.gds lef/tia_core.lef $(CELLS:%=lef/%.lef) pass1/lef/tia_core.lef \
	layout/tia_core.parasitics.json pass1/layout/tia_core.parasitics.json
repeat: all
	rm -rf build/repeat
	for file in $(REPEATED); do mkdir -p build/repeat/$$(dirname $$file) && cp build/$$file build/repeat/$$file || exit 1; done
	rm -rf build/pass1 build/pass2 build/design build/runs build/netlist build/gds build/lef build/layout
	$(MAKE) all
	for file in $(REPEATED); do cmp build/repeat/$$file build/$$file || exit 1; done

# ANTENNA RULES on the core, which signoff does not run. With --antenna_only the kit's script
# writes a dated folder where it is started, so it starts in an emptied folder of build/.
antenna: build/gds/tia_core.gds
	rm -rf build/antenna
	mkdir -p build/antenna
	cd build/antenna && python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=../gds/tia_core.gds --topcell=tia_core --antenna_only
	$(MORGM) antenna build/antenna

# WIRING: each net of layout/wiring.toml in Magic's extraction of the core against its budget,
# split into the arrays that carry it (each extracted alone, signoff/arrays.toml) and the route;
# a net past its budget needs its row in signoff/pending. The tiler's estimate of the same nets
# must lie within 0.67 to 1.5 of the extraction, and so must its resistance from the in port to
# M1's gates and from M1's sources to the vss port. The tables go to build/wiring.md and
# build/resistance.md, which doc/tia_core.md quotes.
wiring: build/gds/tia_core.gds build/layout/tia_core.parasitics.json $(CELLS:%=build/gds/%.gds) $(NETLISTS)
	signoff extract signoff/tia.toml tia_core
	signoff extract signoff/arrays.toml $(CELLS)
	$(MORGM) resistance > build/resistance.md || { cat build/resistance.md; exit 1; }
	cat build/resistance.md
	$(MORGM) wiring > build/wiring.md || { cat build/wiring.md; exit 1; }
	cat build/wiring.md

# CAPACITANCE of in, x and out inside each array, schematic against Magic's extraction, at the
# slow corner's operating point of the design. Not part of the build; doc/tia_core.md quotes it.
caps: all
	signoff extract signoff/arrays.toml $(CELLS)
	$(MORGM) caps | tee build/caps.md

# SHORTED WIRING: the core bench at slow, run again with every wiring resistor of the extracted
# tia_core at 1 mOhm (and once unchanged, which must give the run's own figures). Not part of
# `make test`; doc/tia_core.md quotes build/shorted.md. signoff sim exits 1 while a row misses at
# slow (core_bandwidth), and it empties its folder first, so a run that failed leaves no run folder
# for the command, which then fails.
shorted: all
	signoff sim signoff/tia.toml core --corner slow || true
	$(MORGM) shorted --run build/signoff/tia.sim.core/spec/core/slow --out build/shorted > build/shorted.md || { cat build/shorted.md; exit 1; }
	cat build/shorted.md

clean:
	rm -rf build
