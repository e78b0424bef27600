# morgm

morgm sizes a feedback TIA and its sub-1 V bandgap on IHP SG13G2, writes their netlists, and tiles their device arrays from the kit's PCells into GDS and LEF. So far it builds the gm/ID tables of both MOS kinds from its own ngspice sweeps, the relations of The Design of a Transimpedance Amplifier as tested functions, the sizing, prediction and netlist of the TIA core (doc/tia_core.md), of the bandgap (doc/bandgap.md) and of the block `tia` that joins them (doc/tia.md), the testbenches of the block and of the bandgap with a check of morgm's predictions against them (doc/predictions.md), and the layout of the TIA core: eleven device arrays placed from the sized netlist, a floorplan and the routing between them, carried through sign-off and measured on its extraction (doc/tia_core.md, sections Arrays and Core layout). The core is sized twice: pass 1 with a wiring allowance, and pass 2 on the tiler's estimate of pass 1's layout and the extracted form's gm/ID tables; pass 2's core is the one laid out and signed off. The layouts of the bandgap and the top are not built yet, so the rows of the block are held to the schematic, and signoff/pending lists every item that is still open.

## Set-up

    make         # pass 1, its netlists and layout, pass 2, and the netlists, GDS and LEF of the final core, its eleven arrays and the bandgap
    make test    # cargo test, the build, fresh tables, the wells check, the antenna rules, the wiring check, the repeat check, signoff run signoff/tia.toml and morgm verify

`make views` copies the built netlists, LEF, gm/ID tables of both forms, well table and both design files over the committed ones in netlist/, lef/, tables/, design/pass1/design.toml and design/design.toml, which signoff holds equal to the built ones. `make tables` runs the gm/ID sweeps and the well table alone, `make pass1` pass 1's sizing alone and `make pass2` everything up to pass 2's design file. `make repeat` runs both passes a second time from nothing and fails unless both design files, the netlists, GDS, LEF and estimates of both passes come out byte-equal. `make antenna` runs the kit's antenna deck on tia_core and fails on any violation or a missing report. `make wiring` extracts tia_core and each array with `signoff extract` and writes build/wiring.md: the wiring of `in`, `x`, `out` and `t` in the extracted core against its budget in layout/wiring.toml, split into the arrays that carry the net and the route, failing on a net past its budget that signoff/pending does not list as morgm:wiring:NET, and unless the tiler's parasitic estimate of each net lies within 0.67 to 1.5 of the extraction (doc/tia_core.md, sections Parasitic estimate and Wiring budgets). Before that, `morgm resistance` writes build/resistance.md and fails unless the estimate's resistance from the `in` port to M1's gates and from M1's sources to the `vss` port lies within 0.67 to 1.5 of the same paths in the extraction (doc/tia_core.md, section Wiring resistance). `make caps` extracts each array and measures the capacitance of `in`, `x` and `out` inside it against its schematic (doc/tia_core.md, section Arrays). `make from-design` installs the committed design files of both passes in build/ in place of sizing and builds the rest from them, for the faults whose patch leaves sizing alone.

## Cells

| cell | devices | pattern | ring | area (µm²) |
|---|---|---|---|---|
| tia_input | M1 | one row | ptap to vss | 168.41 |
| tia_pair | M2 and M3 | four rows, M3 M2 M2 M3 | ntap to t, own n-well | 620.83 |
| tia_tail | M4 and MREF | three rows of three, MREF in the middle | ntap to vdd | 483.60 |
| tia_replica | MR | one row | ntap to nd, own n-well | 64.65 |
| tia_rd1 | RD1 | one row of rppd segments | ptap to vss | 156.33 |
| tia_rd2 | RD2 | one row of rppd segments | ptap to vss | 129.48 |
| tia_feedback | RF | one row of rppd segments | ptap to vss | 58.67 |
| tia_cf | CF | one cap_cmim | ptap to vss | 183.41 |
| tia_cvb | CVB | six rows | ptap to vss | 3668.00 |
| tia_cnb | CNB | two rows | ntap to vdd | 1092.84 |
| tia_load | ML | one row | ptap to vss | 42.70 |
| tia_core | the eleven arrays, placed in layout/floorplan.toml and routed | rows | the arrays' own | 12738.84 |

Each array holds every unit of its devices as netlist/tia_core.spice lists them, one PCell a unit, and every MOS or rppd row has a one-finger dummy at each end with all its terminals on the ring's net. The areas are those of pass 2's layout in the signoff run named under CI; tia_core's is signoff's figure tia_core.area_um2, the others the LEF sizes of the same build.

## gm/ID tables

`morgm gmid` writes one sweep deck for each MOS kind, corner and channel length into tests/cases/gmid/, runs each in its own folder under build/gmid/ with one ngspice thread, and spreads the runs over the cores (`--jobs` sets how many run at once). It writes build/tables/gmid/{nmos,pmos}_{tt,slow,fast,slow_cold}.csv in the kit's schematic form, and the same tables of the extracted form into build/tables/gmid/extracted/, from decks in tests/cases/gmid/extracted/. The corners are the three of signoff/tia.limits.toml (tt, slow and fast) and the slow-cold crossing (ss, −40 °C, 1.14 V), which are the corners that sizing visits. No table is written for the fast-hot crossing (ff, 75 °C, 1.14 V), which is measured on the benches and not sized. The committed copies in tables/gmid/ and tables/gmid/extracted/ are what sizing reads.

The reference device of the schematic form is sg13_lv_nmos or sg13_lv_pmos with two fingers of 2 µm (w=4u ng=2, drain shared). That of the extracted form is one 2 µm finger with pre_layout=0 and the drain and source diffusions of the first finger of the leaf morgm_nmos_w4_l0p13_ng2 or morgm_pmos_w4_l0p13_ng2 as Magic extracts it, read from build/layout/leaves.pins.json (`--pins`; doc/tia_core.md, section Model). VGS runs from 0 to 1.2 V in 10 mV steps at VDS of 0.1 V to 0.6 V, for L of 0.13, 0.18, 0.25, 0.35, 0.5, 1.0 and 2.0 µm. The bandgap's mirror, amplifier and sink use the 2 µm length. Every value is a magnitude and is given per µm of width.

| column | meaning |
|---|---|
| l_um, vds_v, vgs_v | bias point |
| id_ua_per_um | drain current |
| gm_id_per_v, gds_id_per_v | gm/ID and gds/ID |
| cgg, cgs, cgd, cdd, csb (ff_per_um) | from the imaginary part of the AC admittance at 100 MHz, junctions and overlaps included |
| cdg (ff_per_um) | drain current for a gate step, which differs from cgd in saturation |
| vth_v | the model's threshold voltage |
| vdss_v | the model's own drain saturation voltage (PSP's vdss), which the headroom row and the sizing's headroom rule subtract from VDS |
| sid_pa2_per_hz_um | white drain noise current with the gate at AC ground, the gate resistance's noise included |

`morgm lookup TABLE --gm-id G --l L --vds V --column C` interpolates any column at a gm/ID on the strong-inversion side of the gm/ID peak, and linearly between lengths and drain voltages. It refuses a point outside the table.

One row (nmos, tt, L 0.13 µm, VDS 0.4 V, VGS 0.6 V) is held within 2% to decks in tests/cases/gmid_check/ that simulate the device alone: a direct .op with gm and gds taken as current differences, a transient charge measurement of all five capacitances, and a .noise analysis. The vdss of that row and of the pmos tt row at the same bias is held within 1% to a direct .op of each device. In a `cargo test --test gmid` run on this machine the five capacitances and the noise agreed with the table within 0.3%. At that bias the table's Cgg is 5.72 fF for the 4 µm device, where the model's operating-point cgg reports 1.52 fF, because that value leaves out the overlaps.

With six lengths `morgm gmid` took 2.3 s on 8 cores, 6.9 s with `--jobs 2` under `taskset -c 0,1` and 14.9 s with `--jobs 1`. With seven it took 2.8 s on 8 cores. With both forms and five corners it took 9.7 s with `--jobs 6` under `taskset -c 2-7`.

## TIA core sizing

`morgm size` reads the binding rows of signoff/tia.limits.toml and the tables in tables/gmid, searches a fixed grid of Vb, M1, RD1, the pair and tail units and Iref, then sets RF for the transimpedance and CF for the peaking and the dip before the peak, and writes build/pass1/design.toml with the sizes, the operating point and the predicted figures at tt, slow, fast and both crossings. The junctions of the wells on `t` and `nd` come from tables/wells.csv, the wells that the tiler draws at every pair unit of the grid. It also writes one schematic test deck a corner into tests/cases/tia_core/. `morgm size --estimate build/pass1/layout/tia_core.parasitics.json --netlist build/pass1/netlist/tia_core.spice --tables tables/gmid/extracted --out build/design/tia.toml` is pass 2, which reads the estimate of pass 1's layout in place of the allowance and stops on an estimate that is missing, garbled, partial or of another netlist. With `--budget in=5,x=10,out=10,t=45` pass 2 is a trial that scales the wiring of each named net to at most its budget, each coupling by the smaller factor min(1, budget/total) of its two nets, and writes only its own `--out`; `make budget` runs it into build/budget/tia.toml and prints the predicted figures (doc/tia_core.md, section Sizing, subsection Wiring budgets). `morgm netlist --design DESIGN --pass TREE` writes TREE/netlist/tia_core.spice and TREE/netlist/bandgap.spice, one instance a unit, each array's part of the core as TREE/netlist/CELL.spice, and TREE/benches/design.inc with the design values that the testbenches hold the blocks to (the output DC level, vb, and Iref at each corner); the trees are build/pass1 and build. The chosen sizes, the figures and their comparison with ngspice are in doc/tia_core.md.

Pass 2 runs twice: first on pass 1's layout into build/pass2, then on the layout of that first run into build/design/tia.toml, because an estimate scaled far from the units it was drawn at reads each array's fixed wiring low (doc/tia_core.md, section Sizing). The search holds the block's bandwidth row on the schematic prediction at tt, slow and fast, and VDS − vdss of every device but MR to 50 mV with the rails' and the wiring's drops.

The grid has six axes, 8,276,688 points in all:

| quantity | range | fine step | coarse values |
|---|---|---|---|
| Vb | 0.18 to 0.34 V | 10 mV | 0.18, 0.24, 0.30, 0.34 V |
| M1 | 7 to 20 units of 4 µm | 1 unit | 7, 13, 19, 20 |
| RD1 | 0.8 to 2.8 kΩ | 100 Ω | 0.8, 1.4, 2.0, 2.6, 2.8 kΩ |
| pair unit | 8 to 32 µm | 8, 10, 12, 16, then 4 µm | 8, 20, 32 µm |
| tail unit | 8 to 64 µm | 8, 12, 16, then 8 µm | 8, 32, 64 µm |
| Iref | 80 to 300 µA | 10 µA | 80, 140, 200, 260, 300 µA |

That is too many to size one by one, so the search sweeps the coarse values first (every sixth step of Vb, M1, RD1 and Iref, every fourth of the two units, and the last step of each axis, 3,600 points). It then refines around the 20 best points found so far, ranked by the coarse bandwidth with grid order breaking ties. While no point has met every rule, it refines instead around the refused points that came nearest their first broken rule, which pass 2 needs because no coarse point keeps every rule with the drops. Around each it sweeps every point whose step on each axis is the point's own or 4 steps to either side, held to the axis's ends, and it repeats this until the 20 best have no such point left unswept. The same follows at 2 steps and at 1 step. The 24 best swept points are predicted in full as before. Each round's results are gathered by grid index before the next round is chosen, so the answer does not depend on `--jobs`. `morgm size --whole-grid` sweeps every point instead; on 3530310, with the earlier grid and model, it wrote both design files as the search does.

The time of `morgm size` on 5579ffe's sources, with the bandgap's four VBE runs included, measured one after another on an idle machine:

| run | 8 cores | 2 cores (`taskset -c 0,1`, `--jobs 2`) |
|---|---|---|
| pass 1 | 6.7 s | 19.5 s |
| pass 2, first run | 13.8 s | 41.1 s |
| pass 2, final run | 9.8 s | 33.4 s |

Every run finishes inside the 60 s that a pass may take on 2 cores. Most of the time goes into the operating points, whose roots read the gm/ID tables at every step, and into the coarse AC sweeps of the CF search. Three changes took pass 2's first run from 69.7 s to 41.1 s on 2 cores with byte-equal design files: the build at full optimization, the roots reading only the current's three columns with the row found from an even-spacing guess in place of a binary search, and each CF swept once per point. The times are written here and not checked in CI, where a limit counts steps and not seconds.

The design file's `[grid]` table gives, for each swept quantity, its range on the grid, the chosen value and its bound, which is `lower`, `upper` or `inside`. Every run chooses inside on every axis: pass 1 Vb 0.24 V, M1 11 units, RD1 1.6 kΩ, pair unit 16 µm, tail unit 24 µm and Iref 160 µA, and pass 2 Vb 0.21 V, M1 12 units, RD1 2.3 kΩ, pair unit 10 µm, tail unit 16 µm and Iref 120 µA. The grid reached its size in three steps, each because pass 2 chose a bound of the one before.

## TIA block and its testbenches

`morgm netlist` also writes build/netlist/tia.spice, the block `tia` with one `tia_core` and one `bandgap` joined by vb and iref, and ports in, out, vdd and vss. The testbenches benches/ac.sp, benches/noise.sp and benches/op.sp drive `in` from an ideal current source with 50 fF, add the kit's ddnwpsub on the wells tied to `t` and `nd`, and print zt_dbohm, bw_ghz and peaking_db, in_pa_rthz, and idd_ma, vout_v, vout_offset_mv and headroom_mv. Their post steps are `morgm bench ac`, `morgm bench noise` and `morgm bench op`. The design values and the wells' sizes reach every testbench through build/benches/design.inc, which signoff/tia.toml includes. doc/tia.md gives the testbenches, the figures on the schematic at each corner and the faults.

The core testbench benches/core_ac.sp (post step `morgm bench core`) drives tia_core alone, on Magic's extraction, and also writes the operating point into op.raw, from which it prints rail_drop_mv, the largest difference between any piece vdd__* or vss__* of the extraction and its port (with rail_drop_vdd_mv and rail_drop_vss_mv); the run folder's own netlist, cells.spice, tells the schematic form (no pieces, 0) from an extraction whose pieces are missing, which fails. `make shorted` runs that bench at slow and then `morgm shorted --run FOLDER --out build/shorted`, which reruns a copy of the run folder with every wiring resistor of the extraction at 1 mΩ beside an unchanged copy and writes the figures as extracted and as shorted to build/shorted.md (doc/tia_core.md, section Core layout).

`morgm verify` (in `make test`, after `signoff run`) prints morgm's prediction beside the measured figure at each corner for Zt, bandwidth, peaking, noise, supply current, the output level, Vb and Iref, each against its band in signoff/tia.agreement.toml, pass 2's prediction of the core's Zt, bandwidth, peaking, noise and supply current against the core bench on the extracted tia_core in the same bands, and the sum of the tiler's parasitic estimate of tia_core against signoff's tia_core.wiring_fF. It exits 1 on a miss that signoff/pending does not list (doc/predictions.md).

## Bandgap sizing and testbenches

In the same run `morgm size` sizes the bandgap from the TIA's vb, Iref and node nb. It writes one VBE deck a corner into tests/cases/bandgap/, runs each under build/runs/ with one ngspice thread, and sets R1, R2 and R3, the Iref sink and the start-up from the result. The TIA's final figures then use the bandgap's Iref at each corner. doc/bandgap.md gives the circuit, the sizes, the start-up window and the measured figures.

The testbenches benches/bandgap.sp and benches/startup.sp are plain ngspice decks that signoff runs at each corner. Each writes its sweeps or transients into its run folder, and its post step `morgm bench bandgap` or `morgm bench startup` (run folder from $SIGNOFF_DIR, corner from $SIGNOFF_CORNER) prints the figures from them and from build/benches/design.inc.

## Flow

The steps run three times, in pass 1's tree build/pass1, in the first run of pass 2's tree build/pass2 and in the final tree build, and every path below is of a tree; `--pass` names it.

1. `morgm size` writes build/pass1/design.toml (pass 1) or build/design/tia.toml (pass 2), and `morgm netlist` the netlists of the core, the bandgap and the block. The TIA and bandgap modules make each design as one list of instances, and the netlister writes any such list.
2. `morgm netlist` also writes each array's part of the core, from layout/arrays.toml, which names only the devices, pattern and ring of each array.
3. `morgm leaves` lists the leaves that the arrays and their dummies need in build/layout/leaves.json, with those of the pair and replica arrays at every pair unit of the sizing grid and the two reference leaves of the extracted-form tables.
4. layout/leaves.py draws each leaf from the kit's SG13_dev PCells in KLayout and writes build/layout/leaves.gds and build/layout/leaves.pins.json.
5. `morgm tile CELL` places the units of build/netlist/tia_core.spice in the array's pattern, draws the gate contacts, the Metal2 straps (Metal3 for `x`, `out` and vb in tia_pair), the Metal3 risers, the plate connections of a cmim and the guard ring, labels the ports on Metal2 (tia_pair's on Metal3) and writes build/gds/CELL.gds, build/lef/CELL.lef and build/layout/CELL.wells.json, the area and perimeter of each n-well it draws and the net that ties it.
6. `morgm core` places the arrays in the rows of layout/floorplan.toml, routes each net between them on Metal3 drops and a Metal4 trunk, labels the ports on Metal3 and writes build/gds/tia_core.gds and build/lef/tia_core.lef. It also writes build/layout/tia_core.parasitics.json, the capacitance of every net to the substrate and to every other net, estimated from every shape it draws and places with the nominal values of the kit's Magic rules, each array's own estimate drawn alone, and the digest of the netlist it was drawn from. With `--design build/design/tia.toml` it fails unless its estimate of `in`, `x`, `out` and `t` lies within 10% of what pass 2 read.
7. `morgm wells` tiles the pair and replica arrays at every pair unit of the grid and writes build/tables/wells.csv, and `morgm wells --design` holds the wells drawn for the design to the ones its sizing used.

## Tools

| tool | use |
|---|---|
| Rust and cargo | morgm, with clap, serde, serde_json, toml, gds21 0.2.0, lef21 0.2.0 and rust_decimal from crates.io |
| ngspice 45 | the gm/ID sweeps, the VBE runs, the decks of the tests and the testbenches, with the kit's PSP, r3_cmc and VBIC models loaded from PDK_ROOT |
| KLayout 0.30 | layout/leaves.py and tests/pcell_pin.py, run with KLAYOUT_PATH at the kit's klayout folder |
| Python 3 with the klayout module | the damage script of the rf_segment_open fault and tests/well_measure.py, which measures the drawn wells; plain Python 3 runs tests/faults/halve_resistor.py |
| IHP SG13G2 in $PDK_ROOT | the PCells and, through signoff, the DRC and LVS decks and the models |
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |

lef21 0.2.0 writes a semicolon after the MACRO name, which LEF readers refuse, so src/lef.rs writes that line without it.

## CI

.ci/run installs KLayout, ngspice and the klayout Python module if they are missing, builds with CARGO_HOME inside the clone and RUSTUP_HOME=/root/.rustup, runs `make test`, prints signoff/pending, and fails unless signoff's verdict is SIGNOFF PASS or SIGNOFF OPEN. `morgm verify` prints after signoff, so the verdict is read from signoff's own last line.

| run | cores | time |
|---|---|---|
| .ci/run on a clean clone of f55a861, empty HOME | 8 | 478 s |
| .ci/run on a clean clone of d1016d4, empty HOME | 8 | 447 s |

The times of earlier commits are in doc/ci.md.

f55a861 changes only documents and two reasons of signoff/pending over d1016d4, whose design is that of ad41a4e. Both runs ran with nothing else on the machine but document edits, and both ended with SIGNOFF OPEN: lef, rebuilt (45 files), lvs, pex, drc and faults (7 of 7) passed, the spec check found every core row met but core_bandwidth, which signoff/pending lists, and `morgm verify` found every figure inside its band and every core figure inside our aim. The faults took 253 s of the run of f55a861 and 240 s of that of d1016d4.

The lock check is N/A in a clone, where the shared lock is not beside the project. The areas in the table of cells and the figures of the documents named after the signoff run, the build or the clean clone of the CI section come from an 8-core clean-clone run of d1016d4 (447 s, SIGNOFF OPEN, faults 7 of 7 in 240 s), whose design is that of 4204f3b and of every commit since. doc/predictions.md comes from the clean-clone run of 4204f3b, on the same design. The figures of signoff/pending are those of the same run as the documents' unless a row names its own, and a figure named with another commit comes from that commit's run.
