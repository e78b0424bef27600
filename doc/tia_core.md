# TIA core

The core is the feedback TIA of The Design of a Transimpedance Amplifier (section The Complete Design): the common-source input M1 with its load RD1, the PMOS pair M2 and M3 on the tail node `t`, the load RD2, the feedback RF with CF, and the tail mirror M4, MREF and the replica MR. CVB holds vb and CNB holds the tail gate. ML stands in for the next stage. `morgm size` chooses every size from the binding rows of signoff/tia.limits.toml and the gm/ID tables in tables/gmid, and `morgm netlist` writes netlist/tia_core.spice from the result.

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
| M1 | 10 | sg13_lv_nmos w 4 µm, 2 fingers, L 0.13 µm | W 40 µm |
| RD1 | 2 segments | rppd w 2.4 µm, l 6.69 µm | 1500 Ω |
| M2, M3 | 4 each | sg13_lv_pmos w 16 µm, 8 fingers, L 0.13 µm | W 64 µm each |
| RD2 | 2 segments | rppd w 2.3 µm, l 4.05 µm | 972 Ω |
| RF | 1 segment | rppd w 1 µm, l 2.55 µm | 725 Ω |
| CF | 1 | cap_cmim 10 × 10 µm | 152 fF |
| M4 | 8 | sg13_lv_pmos w 32 µm, 16 fingers, L 0.13 µm | W 256 µm |
| MREF | 1 | as one unit of M4 | |
| MR | 1 | as one unit of M3 | |
| CVB | 41 | sg13_lv_nmos w 20 µm, 10 fingers, L 1 µm, gate on vb | 2.04 pF at slow_cold, 3.9 pF at tt |
| CNB | 11 | sg13_lv_pmos w 20 µm, 10 fingers, L 1 µm, gate on nb | 2.17 pF at slow, 2.2 pF at tt |
| ML | 1 | sg13_lv_nmos w 5 µm, 2 fingers, L 0.13 µm | |

Vb is 0.26 V and Iref is 150 µA at tt. Resistor values are at tt. Every rppd segment is straight, and the rppd widths carry the largest corner current at no more than 0.3 mA per µm (RD1 0.719 mA at fast in 2.4 µm, RD2 0.662 mA in 2.3 µm).

## Operating point

The operating point is solved from the tables at each corner. Iref follows 1/R of the bandgap's rppd, so it is 135 µA at slow and 168 µA at fast. The slow_cold column is the crossing (ss, −40 °C, 1.14 V).

| node or current | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| x (V) | 0.299 | 0.309 | 0.291 | 0.329 |
| in, out (V) | 0.588 | 0.605 | 0.581 | 0.657 |
| t (V) | 0.851 | 0.891 | 0.825 | 0.950 |
| nb (V) | 0.677 | 0.575 | 0.763 | 0.507 |
| nd (V) | 0.862 | 0.884 | 0.864 | 0.928 |
| ID1 (mA) | 0.601 | 0.502 | 0.719 | 0.497 |
| M3 (mA) | 0.605 | 0.565 | 0.662 | 0.621 |
| ML (mA) | 0.127 | 0.105 | 0.147 | 0.097 |

Headroom is VDS − 2·ID/gm in mV, and the rule asks for 50 mV at every corner.

| device | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| M1 | 122 | 135 | 115 | 176 |
| M2 | 669 | 709 | 650 | 812 |
| M3 | 57 | 72 | 52 | 106 |
| M4 | 195 | 87 | 293 | 54 |
| MREF | 184 | 94 | 255 | 75 |
| MR | −37 | 101 | −155 | 249 |
| ML | 1009 | 952 | 1072 | 977 |

MR breaks the rule at tt and fast, and no grid point keeps it. Its margin is close to vb + VTH − V(nb), independent of its width, so it shrinks as the supply rises and the PMOS threshold falls, while M4 needs vb low at slow_cold. The replica still does its work in triode: at fast the predicted and simulated tail currents agree within 0.1%. The sizing checks every other device against the rule, and MR stays open as morgm:sizing:headroom_mr in signoff/pending with the attempts made.

## Predicted figures

The prediction includes 50 fF at `in`, a wiring allowance of 10 fF on each of `in`, `x` and `out` and 15 fF on `t`, a 64 kΩ source resistance at vb, and the kit's ddnwpsub junction on `t` (417.7 µm², 87.6 µm) and on `nd` (113.9 µm², 46.0 µm). The well sizes are estimated from the drawn tia_pair and tia_tail until the tiler reports them. The supply current is that of the core, and the bandgap is not included.

| figure | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| Zt (dBΩ) | 55.73 | 56.37 | 55.11 | 56.74 | ≥ 54 |
| bandwidth (GHz) | 5.21 | 4.62 | 6.02 | 5.10 | ≥ 5 |
| peaking (dB) | 0.81 | 0.75 | 0.98 | 0.59 | ≤ 1.5 |
| input noise (pA/√Hz) | 8.73 | 9.07 | 8.10 | 7.38 | ≤ 15 |
| supply current, core (mA) | 2.089 | 1.818 | 2.424 | 1.795 | ≤ 4 with the bandgap |
| output DC level (V) | 0.5882 | 0.6046 | 0.5808 | 0.6567 | |
| tail current (mA) | 1.212 | 1.075 | 1.389 | 1.063 | |

The design value of the output DC level is the tt figure, 0.5882 V, which `morgm netlist` writes into build/benches/design.inc. Against the specification the margins are:
- Zt 1.1 dB at fast, the least, which is the 1 dB that sizing keeps.
- Bandwidth −0.38 GHz at slow (4.62 GHz). The row is not met with this wiring allowance, and the margin must come from the layout of `in`, `x` and `out`.
- Peaking 0.52 dB at fast. Sizing holds the predicted peaking to 1.0 dB because the model reads 0.25 to 0.5 dB high.
- Noise 5.9 pA/√Hz at slow.
- Supply current 1.58 mA at fast, with the bandgap still to be added.

## Sizing

The search is a fixed grid, so every run gives the same answer. Each point fixes Vb (0.22 to 0.30 V), the M1 units (7 to 12), RD1 (1.0 to 2.0 kΩ), the pair unit (8 to 16 µm), the tail unit (24 to 48 µm) and Iref (120 to 200 µA). For each point, RD2 is set to VGS1/(ISS/2) at tt by a few iterations of the operating point, then the rppd widths are set for the largest corner current and CVB and CNB for at least 2 pF at the corner where each is least. A point is refused if it breaks the headroom rule, leaves a device below the tables' 0.1 V of VDS, overloads a rppd, or misses the RD2 balance by more than 1%. RF is then the least value on its grid that meets 55 dBΩ at every corner, and CF the least that holds the peaking to 1.0 dB at every corner and at slow_cold. The 24 points with the widest coarse bandwidth are then predicted in full, and the widest that meets every target is chosen.

Of 85,536 grid points, 81,745 broke the headroom rule, 3,071 the table range, 220 the rppd current, and 35 found no RF and CF. 465 were sized.

## Model

The small-signal model has the nodes `in`, `x`, `out`, `t`, `nb`, `nd` and `vb`. Each MOS device enters with gm, gds, its drain noise and a charge-conserving capacitance matrix built from the tables' Cgg, Cgd, Cdg and Cdd, with the bulk on the source as in every device of the core. The Cdg column was added to the tables for this, because with reciprocal capacitances alone the model read the peaking low against ngspice. VDS past the tables' 0.6 V (M2 and ML) is reached by extending the current with the table's own gds. Resistors carry the kit's sheet, head and temperature terms and their end capacitance, and CF the kit's cmim terms.

## Prediction against the schematic

tests/cases/tia_core/ holds one deck a corner, written by `morgm size`. Each runs the netlist with an ideal vb, an ideal Iref at the corner's value, 50 fF at `in`, the wiring allowance and both junctions. The model is run on the same circuit, and the test holds each figure to its band in the plan's table of predictions.

| corner | figure | predicted | simulated |
|---|---|---|---|
| tt | Zt (dBΩ) | 55.75 | 55.73 |
| tt | bandwidth (GHz) | 5.24 | 5.37 |
| tt | noise (pA/√Hz) | 8.80 | 8.94 |
| tt | supply (mA) | 2.089 | 2.090 |
| tt | out (V) | 0.5882 | 0.5883 |
| tt | tail current (mA) | 1.212 | 1.211 |
| tt | peaking (dB) | 0.96 | 0.72 |
| slow | Zt (dBΩ) | 56.38 | 56.36 |
| slow | bandwidth (GHz) | 4.65 | 4.76 |
| slow | noise (pA/√Hz) | 9.14 | 9.29 |
| slow | supply (mA) | 1.818 | 1.820 |
| slow | out (V) | 0.6046 | 0.6047 |
| slow | tail current (mA) | 1.075 | 1.076 |
| slow | peaking (dB) | 0.92 | 0.67 |
| fast | Zt (dBΩ) | 55.13 | 55.12 |
| fast | bandwidth (GHz) | 6.06 | 6.23 |
| fast | noise (pA/√Hz) | 8.17 | 8.28 |
| fast | supply (mA) | 2.424 | 2.424 |
| fast | out (V) | 0.5808 | 0.5808 |
| fast | tail current (mA) | 1.389 | 1.390 |
| fast | peaking (dB) | 1.17 | 0.86 |
| slow_cold | Zt (dBΩ) | 56.76 | 56.73 |
| slow_cold | bandwidth (GHz) | 5.16 | 5.24 |
| slow_cold | noise (pA/√Hz) | 7.51 | 7.61 |
| slow_cold | supply (mA) | 1.795 | 1.802 |
| slow_cold | out (V) | 0.6567 | 0.6568 |
| slow_cold | tail current (mA) | 1.063 | 1.068 |
| slow_cold | peaking (dB) | 0.96 | 0.47 |

Every figure is inside its band, and the test lists no miss. The bandwidth is predicted 2 to 3% low and the peaking 0.25 to 0.49 dB high, so the model errs on the safe side of both rows.
