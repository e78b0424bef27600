# TIA core

The core is the feedback TIA of The Design of a Transimpedance Amplifier (section The Complete Design): the common-source input M1 with its load RD1, the PMOS pair M2 and M3 on the tail node `t`, the load RD2, the feedback RF with CF, and the tail mirror M4, MREF and the replica MR. CVB holds vb and CNB holds the tail gate. ML stands in for the next stage. `morgm size` chooses every size from the binding rows of signoff/tia.limits.toml and the gm/ID tables in tables/gmid, sizes the bandgap in the same run, and `morgm netlist` writes netlist/tia_core.spice from the result.

Everything below is pass 1, which reads no layout estimate. The figures come from design/pass1/design.toml, written by `morgm size` (`make pass1`) in this commit, and the comparison with the schematic comes from `cargo test --test tia_core -- --nocapture` on the same design.

## Ports

| port | node of the plan | use |
|---|---|---|
| in | in | photodiode current, 50 fF in the benches |
| out | out | output, DC level VGS1 |
| vb | vb | reference voltage from the bandgap |
| iref | nb | the bandgap sinks Iref from this node, which is also the tail gate |
| vdd, vss | | supply |

## Sizes

| device | units | unit size | value |
|---|---|---|---|
| M1 | 11 | sg13_lv_nmos w 4 µm, 2 fingers, L 0.13 µm | W 44 µm |
| RD1 | 2 segments | rppd w 2.3 µm, l 6.84 µm | 1599 Ω |
| M2, M3 | 4 each | sg13_lv_pmos w 16 µm, 8 fingers, L 0.13 µm | W 64 µm each |
| RD2 | 1 segment | rppd w 2.4 µm, l 8 µm | 892 Ω |
| RF | 1 segment | rppd w 1 µm, l 2.55 µm | 725 Ω |
| CF | 1 | cap_cmim 9.5 × 9.5 µm | 137 fF at tt from the kit's cmim terms |
| M4 | 8 | sg13_lv_pmos w 32 µm, 16 fingers, L 0.13 µm | W 256 µm |
| MREF | 1 | as one unit of M4 | |
| MR | 1 | as one unit of M3 | |
| CVB | 42 | sg13_lv_nmos w 20 µm, 10 fingers, L 1 µm, gate on vb | 2.05 pF at slow_cold, 3.72 pF at tt |
| CNB | 11 | sg13_lv_pmos w 20 µm, 10 fingers, L 1 µm, gate on nb | 2.18 pF at slow, 2.22 pF at tt |
| ML | 1 | sg13_lv_nmos w 5 µm, 2 fingers, L 0.13 µm | |

Vb is 0.25 V and Iref is 160 µA at tt. Resistor values are at tt. Every rppd segment is straight, and the rppd widths carry the largest corner current at no more than 0.3 mA per µm (RD1 0.686 mA at fast in 2.3 µm, RD2 0.712 mA in 2.4 µm).

## Operating point

The operating point is solved from the tables at each corner, with Iref at the bandgap's predicted value (160.0 µA at tt, 140.6 µA at slow, 185.0 µA at fast and 140.8 µA at slow_cold). The slow_cold column is the crossing (ss, −40 °C, 1.14 V).

| node or current | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| x (V) | 0.288 | 0.303 | 0.276 | 0.328 |
| in, out (V) | 0.576 | 0.592 | 0.570 | 0.645 |
| t (V) | 0.847 | 0.886 | 0.822 | 0.945 |
| nb (V) | 0.673 | 0.573 | 0.756 | 0.507 |
| nd (V) | 0.859 | 0.878 | 0.864 | 0.921 |
| ID1 (mA) | 0.570 | 0.474 | 0.686 | 0.467 |
| M3 (mA) | 0.646 | 0.601 | 0.712 | 0.665 |
| ML (mA) | 0.113 | 0.093 | 0.132 | 0.085 |

Headroom is VDS − 2·ID/gm in mV, and the rule asks for 50 mV at every corner.

| device | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| M1 | 120 | 138 | 107 | 183 |
| M2 | 660 | 704 | 637 | 810 |
| M3 | 60 | 76 | 54 | 109 |
| M4 | 196 | 89 | 291 | 58 |
| MREF | 184 | 98 | 250 | 82 |
| MR | −42 | 94 | −159 | 241 |
| ML | 1017 | 960 | 1079 | 985 |

MR breaks the rule at tt and fast, and no grid point keeps it. Its margin is close to vb + VTH − V(nb), independent of its width, so it shrinks as the supply rises and the PMOS threshold falls, while M4 needs vb low at slow_cold. The replica still does its work in triode: at fast the predicted and simulated tail currents agree within 0.1%. The sizing checks every other device against the rule, and MR stays open as morgm:sizing:headroom_mr in signoff/pending with the attempts made.

## Predicted figures

The prediction includes 50 fF at `in`, a wiring allowance of 10 fF on each of `in`, `x` and `out` and 15 fF on `t`, a 64 kΩ source resistance at vb, and the kit's ddnwpsub junction on `t` (506.9 µm², 93.6 µm) and on `nd` (86.1 µm², 37.7 µm). The well sizes are those that the tiler draws in tia_pair and tia_replica at the chosen pair unit, which sizing reads from tables/wells.csv (section Arrays, subsection Wells). The supply current is that of the core. The bandgap draws 100 to 125 µA more (Bandgap, section Predicted and measured figures).

| figure | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| Zt (dBΩ) | 55.76 | 56.40 | 55.15 | 56.76 | ≥ 54 |
| bandwidth (GHz) | 5.11 | 4.50 | 5.96 | 4.92 | ≥ 5 |
| peaking (dB) | 0.66 | 0.68 | 0.85 | 0.47 | ≤ 1.5 |
| input noise (pA/√Hz) | 8.90 | 9.27 | 8.25 | 7.55 | ≤ 15 |
| supply current, core (mA) | 2.136 | 1.822 | 2.538 | 1.779 | ≤ 4 with the bandgap |
| output DC level (V) | 0.5764 | 0.5921 | 0.5697 | 0.6450 | |
| tail current (mA) | 1.293 | 1.115 | 1.535 | 1.086 | |

The design value of the output DC level is the tt figure, 0.5764 V, which `morgm netlist` writes into build/benches/design.inc. Against the specification the margins are:
- Zt 1.1 dB at fast, the least, which is the 1 dB that sizing keeps.
- Bandwidth −0.50 GHz at slow (4.50 GHz). The row is not met with this wiring allowance, and the margin must come from the layout of `in`, `x` and `out`. Note that slow_cold misses it too, by 0.08 GHz (4.92 GHz).
- Peaking 0.65 dB at fast. Sizing holds the predicted peaking to 1.0 dB because the model reads 0.21 to 0.56 dB high.
- Noise 5.7 pA/√Hz at slow.
- Supply current 1.46 mA at fast for the core, and 1.34 mA once the bandgap's 125 µA at fast is added.

## The pair's n-well junction

The n-well of M2 and M3 is tied to `t` and carries a junction to the substrate that sg13_lv_pmos leaves out. Sizing and prediction add it at the well's bias, and every testbench of the block adds the kit's ddnwpsub with the same area and perimeter (doc/tia.md, section Well junctions). The figures below come from the ac testbench on the schematic of `tia`. The column with the junction is the signoff run of the CI section of the README. The column without it is `signoff sim signoff/tia.toml ac --schematic` at each corner on the same commit, with a copy of benches/ac.sp that lacks the two ddnwpsub lines and the four lines that print their capacitance.

| corner | V(t) | junction on t | bandwidth with | bandwidth without | peaking with | peaking without |
|---|---|---|---|---|---|---|
| tt | 0.846 V | 60.69 fF | 5.816 GHz | 5.885 GHz | 0 | 0 |
| slow | 0.887 V | 60.59 fF | 5.107 GHz | 5.174 GHz | 0 | 0 |
| fast | 0.820 V | 56.09 fF | 6.796 GHz | 6.867 GHz | 0.058 dB | 0 |

The junction costs 1.3% of the bandwidth at slow and adds 0.06 dB of peaking at fast and none at tt and slow. The slow corner still meets 5 GHz on the schematic, by 0.11 GHz, so the design is left as sized.

## Sizing

The search is a fixed grid, so every run gives the same answer. Each point fixes Vb (0.22 to 0.30 V), the M1 units (7 to 12), RD1 (1.0 to 2.0 kΩ), the pair unit (8 to 16 µm), the tail unit (24 to 48 µm) and Iref (120 to 200 µA). Within the search, Iref at each corner follows 1/R of a typical rppd, because the bandgap is sized after the TIA from its vb, Iref and node nb. For each point, RD2 is set to VGS1/(ISS/2) at tt by a few iterations of the operating point, then the rppd widths are set for the largest corner current and CVB and CNB for at least 2 pF at the corner where each is least. A point is refused if it breaks the headroom rule, leaves a device below the tables' 0.1 V of VDS, overloads a rppd, or misses the RD2 balance by more than 1%. RF is then the least value on its grid that meets 55 dBΩ at every corner, and CF the least that holds the peaking to 1.0 dB at every corner and at slow_cold. The 24 points with the widest coarse bandwidth are then predicted in full, and the widest that meets every target is chosen.

The bandgap is then sized for the chosen point, and its predicted Iref at each corner replaces the 1/R estimate. Where that Iref takes the largest corner current of RD1 or RD2 past 0.3 mA per µm, the resistor is widened at the same value. The final figures, the operating points and the schematic test decks all use the bandgap's Iref.

Of 85,536 grid points, 81,745 broke the headroom rule, 3,071 the table range, 220 the rppd current, and 43 found no RF and CF. 457 were sized.

## Model

The small-signal model has the nodes `in`, `x`, `out`, `t`, `nb`, `nd` and `vb`. Each MOS device enters with gm, gds, its drain noise and a charge-conserving capacitance matrix built from the tables' Cgg, Cgd, Cdg and Cdd, with the bulk on the source as in every device of the core. The Cdg column was added to the tables for this, because with reciprocal capacitances alone the model read the peaking low against ngspice. VDS past the tables' 0.6 V (M2 and ML) is reached by extending the current with the table's own gds. Resistors carry the kit's sheet, head and temperature terms and their end capacitance, and CF the kit's cmim terms.

## Prediction against the schematic

tests/cases/tia_core/ holds one deck a corner, written by `morgm size`. Each runs the netlist with an ideal vb, an ideal Iref at the bandgap's predicted value for the corner, 50 fF at `in`, the wiring allowance and both junctions. The model is run on the same circuit, and the test holds each figure to its band in the plan's table of predictions.

| corner | figure | predicted | simulated |
|---|---|---|---|
| tt | Zt (dBΩ) | 55.78 | 55.77 |
| tt | bandwidth (GHz) | 5.15 | 5.27 |
| tt | noise (pA/√Hz) | 8.97 | 9.13 |
| tt | supply (mA) | 2.136 | 2.137 |
| tt | out (V) | 0.5764 | 0.5764 |
| tt | tail current (mA) | 1.293 | 1.292 |
| tt | peaking (dB) | 0.84 | 0.63 |
| slow | Zt (dBΩ) | 56.41 | 56.39 |
| slow | bandwidth (GHz) | 4.53 | 4.62 |
| slow | noise (pA/√Hz) | 9.34 | 9.49 |
| slow | supply (mA) | 1.822 | 1.824 |
| slow | out (V) | 0.5921 | 0.5922 |
| slow | tail current (mA) | 1.115 | 1.115 |
| slow | peaking (dB) | 0.86 | 0.56 |
| fast | Zt (dBΩ) | 55.16 | 55.17 |
| fast | bandwidth (GHz) | 6.00 | 6.17 |
| fast | noise (pA/√Hz) | 8.32 | 8.43 |
| fast | supply (mA) | 2.538 | 2.537 |
| fast | out (V) | 0.5697 | 0.5696 |
| fast | tail current (mA) | 1.535 | 1.534 |
| fast | peaking (dB) | 1.03 | 0.79 |
| slow_cold | Zt (dBΩ) | 56.77 | 56.73 |
| slow_cold | bandwidth (GHz) | 4.98 | 5.02 |
| slow_cold | noise (pA/√Hz) | 7.68 | 7.78 |
| slow_cold | supply (mA) | 1.779 | 1.781 |
| slow_cold | out (V) | 0.6450 | 0.6450 |
| slow_cold | tail current (mA) | 1.086 | 1.087 |
| slow_cold | peaking (dB) | 0.80 | 0.24 |

Every figure is inside its band, and the test lists no miss. The bandwidth is predicted 1 to 3% low and the peaking 0.21 to 0.56 dB high, so the model errs on the safe side of both rows.

## Arrays

The core's units are drawn in eleven array cells, each placed by `morgm tile` from the units of netlist/tia_core.spice. layout/arrays.toml names the devices of each array, its pattern and its ring, and `morgm netlist` writes each array's own part of the core as netlist/CELL.spice, which is the schematic of its LVS. A size changed in the design file therefore reaches the GDS and LEF with no hand edit. Every unit is one PCell with the netlist's finger count, so the two fingers of an M1 unit share their drain. Every row has a one-finger dummy at each end with all terminals on the ring's net, except the single cmim of CF, and every array has its own closed guard ring, which is also its only substrate or well tie.

| cell | devices | pattern | ring | area (µm²) | n-well |
|---|---|---|---|---|---|
| tia_input | M1, 11 units of 4 µm in 2 fingers | one row | ptap to vss | 167.97 | |
| tia_pair | M2 and M3, 4 units of 16 µm each in 8 fingers | ABBA over BAAB | ntap to t | 506.94 | 506.94 µm², 93.58 µm, on t |
| tia_tail | M4, 8 units of 32 µm in 16 fingers, and MREF, 1 unit | MREF in the middle of one row | ntap to vdd | 794.13 | on vdd |
| tia_replica | MR, 1 unit as M3's | one row | ntap to nd | 86.08 | 86.08 µm², 37.74 µm, on nd |
| tia_rd1 | RD1, 2 rppd segments of w 2.3 µm and l 6.84 µm in series | one row | ptap to vss | 173.30 | |
| tia_rd2 | RD2, one rppd segment of w 2.4 µm and l 8 µm | one row | ptap to vss | 145.90 | |
| tia_feedback | RF, one rppd segment of w 1 µm and l 2.55 µm | one row | ptap to vss | 60.12 | |
| tia_cf | CF, one cap_cmim of 9.5 × 9.5 µm | one unit | ptap to vss | 170.10 | |
| tia_cvb | CVB, 42 units of 20 µm in 10 fingers, L 1 µm | six rows | ptap to vss | 3550.90 | |
| tia_cnb | CNB, 11 units of 20 µm in 10 fingers, L 1 µm | two rows | ntap to vdd | 1189.70 | on vdd |
| tia_load | ML, 1 unit of 5 µm in 2 fingers | one row | ptap to vss | 42.41 | |

Inside an array, each drain and source strip continues on Metal1 to a Metal2 strap above the row, and the gate contact bar below the row reaches its strap below. Nets strapped in more than one row are joined by Metal3 risers at the left. The top plate of CF leaves the MIM on a 1.64 µm TopMetal1 arm to a TopVia1 on a Metal5 island outside the bottom plate, and both plates drop to a Metal2 pad through Via4, Via3 and Via2, so every port of every array is labelled on Metal2. The areas are those of the signoff run named in the CI section of the README.

### Wells

The pair's n-well and MR's each cover their own array and ring and nothing more, and the rings are their only ties, to `t` and to `nd`. `morgm tile` reports every well it draws in build/layout/CELL.wells.json, and ``well_report_matches_klayout_on_the_same_gds`` in tests/wells.rs holds those figures to KLayout's merged NWell of the same GDS. Sizing cannot read the wells of its own result, so `morgm wells` tiles tia_pair and tia_replica at every pair unit of the sizing grid and writes tables/wells.csv, which sizing reads and signoff's rebuilt check holds to the fresh table. `make test` then holds the wells drawn for the chosen design to the ones its sizing used (`morgm wells --design`, within 0.1%). The schematic testbenches take the junction from the same design values through build/benches/design.inc.

### Straps and the capacitance of in, x and out

The straps decide most of the wiring that an array adds to `in`, `x` and `out`. Within a row, signal nets take the bands nearest the row, then vss and vdd, then the ring's own net, so the stubs of a signal net are the shortest and no stub of a quiet net runs beside them. Straps beside a signal strap are 1 µm apart (0.71 µm of space), and two quiet straps are 0.5 µm apart. Magic's sidewall term for Metal2 falls with the space, from 0.23 fF/µm at 0.21 µm to 0.06 fF/µm at 0.71 µm. The cost is a taller array, which took the pair's well from 417.69 to 506.94 µm² and its junction on `t` with it. We kept the wide pitch because it moved far more from `x` and `out` than the well adds to `t`. Measured with `morgm caps` on the arrays of the design of commit 97b54d3 (M1 of 10 units, CF of 10 µm), before and after this change:

| cell | node | first-use order, 0.5 µm pitch | signal nets first, 1 µm beside them |
|---|---|---|---|
| tia_input | in | 57.6 fF | 53.5 fF |
| tia_input | x | 40.9 fF | 37.2 fF |
| tia_pair | x | 82.9 fF | 68.7 fF |
| tia_pair | out | 69.1 fF | 54.3 fF |
| tia_rd1 | x | 5.6 fF | 3.3 fF |
| tia_rd2 | out | 4.7 fF | 2.5 fF |
| tia_feedback | in, out | 1.9 fF | 0.9 fF |

In tia_pair at the first pitch, 13.4 fF of `x` was coupling to the vb strap beside it.

`make caps` extracts each array with `signoff extract` and measures the capacitance of `in`, `x` and `out` with `morgm caps`, at 1 MHz with every port held at the slow corner's operating point of the design (in and out at 0.592 V, x at 0.303 V, t at 0.886 V, vdd at 1.14 V) and every port but the measured one at AC ground. The schematic column is the array's own netlist in the kit's schematic form, and the extracted column is Magic's extraction, in which each finger is a device of its own with its measured diffusion and the wiring is drawn. This is the run of `make caps` on the commit that the CI section of the README names.

| cell | node | schematic | extracted | wiring in the extraction |
|---|---|---|---|---|
| tia_input | in | 59.4 fF | 58.5 fF | 6.5 fF, 1.25 fF of it to x |
| tia_input | x | 32.3 fF | 40.9 fF | 9.5 fF |
| tia_pair | x | 71.4 fF | 68.8 fF | 15.0 fF, 8.3 fF of it to t |
| tia_pair | out | 38.7 fF | 54.2 fF | 18.4 fF, 11.3 fF of it to t |
| tia_rd1 | x | 1.6 fF | 3.1 fF | 2.0 fF |
| tia_rd2 | out | 1.2 fF | 2.3 fF | 1.7 fF |
| tia_feedback | in | 0.2 fF | 0.9 fF | 1.0 fF |
| tia_feedback | out | 0.2 fF | 0.9 fF | 1.0 fF |
| tia_cf | in | 150.5 fF | 152.9 fF | 2.5 fF, 0.85 fF of it to out |
| tia_cf | out | 150.5 fF | 153.7 fF | 3.2 fF |
| tia_load | out | 6.4 fF | 6.6 fF | 1.0 fF |

The wiring column sums the capacitors that Magic writes from the net's pieces to every other net, counted with a one-off script on build/extracted/CELL.spice of the same run, which the project does not keep. Part of it belongs to the PCells rather than to the straps: the drain and source strips of a finger run side by side on Metal1, about 0.3 fF a drain strip at this pitch, and over the pair's n-well each strip also couples to `t`. Against the schematic form, the arrays add about 2 fF to `in`, 7.5 fF to `x` (8.6 fF in tia_input and 1.5 fF in tia_rd1, less 2.6 fF in the pair's extracted gates) and 21 fF to `out`, 15.5 fF of it in tia_pair, before any wiring between arrays. The pass-1 allowance is 10 fF on each, so `out` is over it inside its arrays alone. The routing between arrays (morgm:layout:tia_core) and pass 2 (with the extracted form) decide the bandwidth row from here.

## Core layout

`morgm core` places the eleven arrays in the rows of layout/floorplan.toml and routes the nets between them into build/gds/tia_core.gds and build/lef/tia_core.lef. The rows, bottom first, are CVB, then RF, CF, RD2 and ML, then M1 and MR, then RD1 and the pair, then the tail, then CNB, each row filled from the left with 2 µm between cells and rows. This puts RF and CF under M1's gate strap, RD1 above M1's drain and beside the pair, and RD2 and ML under the pair's output. The decoupling arrays lie at the top and bottom, off the paths of `in`, `x` and `out`. The core measures 107.93 × 102.05 µm.

Each net that reaches two arrays or more gets a Metal3 drop from the strap of each array to one Metal4 trunk, at the free height nearest the median of its straps. A drop takes the free place nearest the east end of its strap. The nets that carry DC current between arrays (`t`, `nd`, vdd and vss) and the two bias nets vb and iref have 1.2 µm drops and trunks with three vias across each junction, and a long strap of theirs takes a drop every 20 µm. With 0.29 µm drops and single vias on these nets, the extracted core sat 70 mV low on vdd and 74 mV apart across `t` at slow, and its supply current was 10% under the schematic's. vb and iref carry no DC current, but they are wide as well: each joins its gates to its decoupling array (CVB, CNB) across the core, and the resistance of a narrow route sits in series with that capacitance, so the gates of M3 and M4 are no longer held at AC ground at a few GHz. With narrow vb and iref the extracted core gave 3.69 GHz and 1.99 dB of peaking at slow; wide, it gives 3.84 GHz and 1.49 dB (`signoff sim signoff/tia.toml core --corner slow` on each layout). `x` and `out` also carry DC current, but their wide drops added 10 fF to `out` and gave 3.60 GHz at slow against 3.68 GHz with narrow ones (runs made before the fallback below and before vb and iref were wide). With vb and iref wide, making `in`, `x` and `out` wide as well put 46.8 fF on `out` and gave 3.71 GHz with 0.72 dB of peaking at slow, so the three signal nets stay narrow. A wide net also falls back to one narrow drop on a strap with no room for wide ones. The ports are labelled on Metal3, on the first drop of each net. The routing lives in src/route.rs, beside the tiler.

tia_core is DRC, LVS and pex clean in signoff with `parasitics = "rc"`, and `make test` runs the kit's antenna deck on it (`make antenna`) and fails on any violation or a missing report. The array cells are checked inside the core and no longer on their own.

### The extracted core

The core testbench (benches/core_ac.sp) drives the extraction as the specification's bench drives the block, with vb and Iref from sources at the bandgap's predicted values and the wells' junctions on `t` and `nd`. The rows core_transimpedance, core_bandwidth, core_peaking, core_dip, core_noise and core_supply_current hold the specification's limits, and core_dip the lowest point before the peak at −2 dB or above. The figures are from `signoff sim signoff/tia.toml core` at each corner on the layout of this commit, and the schematic and capacitance-only columns from the same command with `--schematic` and with tia_core's parasitics set to "c".

| figure | tt | slow | fast | slow, schematic | slow, capacitance only | limit |
|---|---|---|---|---|---|---|
| Zt (dBΩ) | 56.06 | 56.66 | 55.48 | 56.39 | 56.39 | ≥ 54 |
| bandwidth (GHz) | 4.35 | 3.84 | 5.04 | 5.13 | 4.14 | ≥ 5 |
| peaking (dB) | 1.55 | 1.49 | 1.76 | 0.09 | 1.14 | ≤ 1.5 |
| dip before the peak (dB) | −1.10 | −1.16 | −1.06 | −2.20 | −1.16 | ≥ −2 |
| input noise (pA/√Hz) | 9.95 | 10.41 | 9.09 | 9.37 | 9.24 | ≤ 15 |
| supply current (mA) | 2.103 | 1.799 | 2.487 | 1.824 | 1.824 | ≤ 4 |

The extracted core misses the bandwidth at tt and slow, and the peaking at tt and fast. Both rows stand in signoff/pending. The slow corner meets the peaking by 0.01 dB, and the fast corner meets the bandwidth by 0.04 GHz. Two things move the slow corner from 5.13 to 3.84 GHz. Magic's capacitance, with each finger in its extracted form, takes it to 4.14 GHz. Magic's extraction puts 15.6 fF of wiring on `in`, 32.2 fF on `x`, 37.4 fF on `out` and 141 fF on `t` (`make wiring`, section Parasitic estimate), against the 10, 10, 10 and 15 fF that pass 1 allows, and most of it lies inside the arrays (section Arrays). The wiring resistance then takes it to 3.84 GHz and raises the peaking from 1.1 to 1.5 dB. Note that the schematic of the core alone dips to −2.2 dB before its small peak at slow, below the core_dip limit, while the extraction stays above it.

Of the resistance, the largest parts lie between the pins and the devices: in the extracted netlist at slow, the drains of the pair lie 62 to 95 Ω from `out`, the gates of M2 71 to 104 Ω from `x`, and the gates of M1 about 55 Ω from `in`, through single 9 Ω vias and 0.29 µm drops, trunks and straps. These figures were read from the layout before vb and iref were made wide. Shrinking chosen resistances of the extracted netlist by 1000 in a copy of the slow run gave 3.82 GHz for `in`, `x` and `out` alone, 3.90 GHz for iref, vb and `nd`, and 4.21 GHz for all of them, from 3.69 GHz on that layout; the script was a one-off and is not kept.

The next steps are pass 2, which sizes against the tiler's estimate of the drawn wiring and chooses CF again, and the wiring of `t`, which carries 141 fF, most of it coupling to vdd, vss and `nd` in the tail and pair arrays.

### Parasitic estimate

`morgm core` also writes build/pass1/layout/tia_core.parasitics.json: every net's capacitance to the substrate (vss, which the rings tie) and to every other net, the sum over all of them, and a digest (64-bit FNV-1a) of the netlist that the core was drawn from. It is made in src/parasitics.rs from every shape that the tiler and router draw and every leaf that they place. A transistor leaf gives its Metal1 strips, its gates (over the Activ and beyond it) and its diffusions between the gates, each on the net of its terminal. An rppd leaf gives its Metal1 heads and its body, a floating node of its own as in Magic. A cmim leaf gives its TopMetal1 and Metal5 plates and the MIM between them. The values are the nominal ones of the kit's Magic rules (ihp-sg13g2-extract.tech, section `variants ()`), read from the kit at each run, and they are applied as Magic applies them:

- area over the nearest conductor below, or over the substrate or an n-well where there is none. A gate over the Activ counts with poly's area value, and its sides, which face diffusion, take no fringe;
- fringe from each edge that faces space, spread over the 8 µm side halo with the density of 0.6366·atan(m·d), where d is the distance from the edge and m is 0.02 times the area value of the pair. The nearest conductor below or above at each place takes its share, and the substrate keeps the rest. A facing shape on the same plane ends the fringe where it starts;
- sidewall to that facing shape, the value times the length over the gap plus the offset, with the offset cut to 0.01 µm as Magic reads it.

These rules were found by extracting small layouts with Magic 8.3.629 and the kit's magicrc, with the commands of signoff's capacitance extraction. tests/fixtures/parasitics/magic.py writes them from tests/cases/parasitics/shapes.toml into magic.csv (19 layouts, 59 capacitors: lone and paired wires on Metal1 to Metal4 and poly, wires over and beside a plate below, a crossing, a wire over an n-well, a stack of three metals, a short wire between two long ones, and two transistors). `the_estimate_of_small_layouts_agrees_with_magic` in tests/parasitics.rs holds every one of them within 2% or 3 aF.

`make wiring` (in `make test`) runs `signoff extract signoff/tia.toml tia_core` on the same GDS and `morgm wiring`, which refuses an estimate of another netlist's digest, sums every capacitor of build/extracted/tia_core.spice on each net, and fails unless the estimate of `in`, `x`, `out` and `t` lies within 0.67 to 1.5 of it. On the layout of this commit (`make wiring`, build/wiring.md):

| net | estimated fF | extracted fF | ratio |
|---|---|---|---|
| in | 15.50 | 15.61 | 0.993 |
| x | 31.98 | 32.23 | 0.992 |
| out | 36.98 | 37.41 | 0.989 |
| t | 142.01 | 141.19 | 1.006 |

Over all nets the estimate sums to 833.4 fF against signoff's tia_core.wiring_fF of 809.9 fF, a ratio of 1.029, which `morgm verify` holds to the locked band (doc/predictions.md). The supplies agree less well: the estimate puts 33.8 fF between vdd and vss where Magic finds 13.2 fF, and vss carries 524 fF against 498 fF. The cause was not found, and it does not reach `in`, `x`, `out` or `t`.

Of the estimate, `in` has 11.3 fF to vss, 1.68 fF to vb, 1.26 fF to `x` and 1.10 fF to `out`; `x` has 13.3 fF to vss, 9.0 fF to `t` and 5.0 fF to vb; `out` has 15.2 fF to vss, 12.4 fF to `t` and 5.9 fF to vb; `t` has 43.6 fF to vdd, 32.2 fF to vss, 22.3 fF to `nd` and 13.7 fF to iref.
