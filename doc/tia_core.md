# TIA core

The core is the feedback TIA of The Design of a Transimpedance Amplifier (section The Complete Design): the common-source input M1 with its load RD1, the PMOS pair M2 and M3 on the tail node `t`, the load RD2, the feedback RF with CF, and the tail mirror M4, MREF and the replica MR. CVB holds vb and CNB holds the tail gate. ML stands in for the next stage. `morgm size` chooses every size from the binding rows of signoff/tia.limits.toml and the gm/ID tables, sizes the bandgap in the same run, and `morgm netlist` writes netlist/tia_core.spice from the result.

The core is sized twice. Pass 1 reads no layout: the schematic form's tables in tables/gmid and a wiring allowance. It writes design/pass1/design.toml, which is netlisted and laid out in build/pass1/. Pass 2 reads only the tiler's estimate of that layout (build/pass1/layout/tia_core.parasitics.json) and the extracted form's tables in tables/gmid/extracted, searches the same grid again, chooses RF and CF again, and writes design/design.toml, which is the core that is netlisted, laid out in build/ and signed off (section Sizing). The figures below come from those two files, and the comparison with the schematic from `cargo test --locked --test tia_core -- --nocapture` in the clean clone of the CI section of the README.

## Ports

| port | node of the plan | use |
|---|---|---|
| in | in | photodiode current, 50 fF in the benches |
| out | out | output, DC level VGS1 |
| vb | vb | reference voltage from the bandgap |
| iref | nb | the bandgap sinks Iref from this node, which is also the tail gate |
| vdd, vss | | supply |

## Sizes

Pass 2's core, with pass 1's choice where it differs (design/design.toml and design/pass1/design.toml):

| device | units | unit size | pass 1 |
|---|---|---|---|
| M1 | 12 | sg13_lv_nmos w 4 µm, 2 fingers, L 0.13 µm, W 48 µm | 11 units |
| RD1 | 2 segments | rppd w 1.7 µm, l 7.3 µm | w 2.4 µm, l 7.15 µm |
| M2, M3 | 4 each | sg13_lv_pmos w 10 µm, 5 fingers, L 0.13 µm, W 40 µm each | w 16 µm |
| RD2 | 1 segment | rppd w 1.8 µm, l 7.65 µm | 2 segments, w 2.4 µm, l 3.89 µm |
| RF | 1 segment | rppd w 1.0 µm, l 2.35 µm | l 2.55 µm |
| CF | 1 | cap_cmim 10 × 10 µm | 8.5 × 8.5 µm |
| M4 | 8 | sg13_lv_pmos w 16 µm, 8 fingers, L 0.13 µm, W 128 µm | w 24 µm |
| MREF | 1 | as one unit of M4 | |
| MR | 1 | as one unit of M3 | |
| CVB | 44 | sg13_lv_nmos w 20 µm, 10 fingers, L 1 µm, gate on vb; 2.00 pF at the least | 42 |
| CNB | 11 | sg13_lv_pmos w 20 µm, 10 fingers, L 1 µm, gate on nb; 2.17 pF at the least | 10 |
| ML | 1 | sg13_lv_nmos w 5 µm, 2 fingers, L 0.13 µm | |

Vb is 0.21 V and Iref 120 µA at tt in pass 2, and 0.24 V and 160 µA in pass 1. Every rppd segment is straight, and the rppd widths carry the largest corner current at no more than 0.3 mA per µm.

## Operating point

Pass 2's operating point, solved from the extracted form's tables at each corner with Iref at the bandgap's predicted value (119.9 µA at tt, 105.4 µA at slow, 138.6 µA at fast, 105.4 µA at slow_cold), and with the DC drops of the rails and of the wiring of `x`, `out` and `t` at every device terminal (section Wiring resistance). slow_cold is the slow-cold crossing (ss, −40 °C, 1.14 V).

| node or current | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| x (V) | 0.240 | 0.257 | 0.225 | 0.286 |
| in, out (V) | 0.549 | 0.565 | 0.542 | 0.620 |
| t (V) | 0.833 | 0.872 | 0.808 | 0.930 |
| nb (V) | 0.639 | 0.538 | 0.724 | 0.478 |
| nd (V) | 0.840 | 0.859 | 0.846 | 0.899 |
| ID1 (mA) | 0.410 | 0.342 | 0.492 | 0.336 |
| M3 (mA) | 0.470 | 0.439 | 0.516 | 0.490 |
| ML (mA) | 0.083 | 0.068 | 0.096 | 0.061 |

Headroom is VDS − vdss in mV, where vdss is the model's own saturation voltage, read from the gm/ID tables at the device's bias as the headroom row reads it from the model. Sizing holds the row's 50 mV with the search's 1/R estimate of Iref. The least of every device but MR is 49.9 mV (M3 at fast), with the bandgap's Iref, which sizing does not check again.

| device | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| M1 | 76.5 | 94.7 | 68.8 | 153.5 |
| M2 | 619.4 | 659.2 | 601.2 | 772.8 |
| M3 | 53.4 | 68.3 | 49.9 | 107.4 |
| M4 | 177.9 | 70.7 | 278.7 | 53.2 |
| MREF | 171.7 | 83.7 | 240.9 | 83.8 |
| MR | −23.7 | 97.3 | −105.1 | 243.3 |
| ML | 1035.1 | 975.9 | 1101.8 | 1006.5 |

MR breaks the rule at tt and fast, and no grid point keeps it. Its margin is close to vb + VTH − V(nb), independent of its width, so it shrinks as the supply rises and the PMOS threshold falls, while M4 needs vb low at slow_cold (morgm:sizing:headroom_mr in signoff/pending).

## Predicted figures

Pass 1's prediction includes 50 fF at `in`, a wiring allowance of 10 fF on each of `in`, `x` and `out` and 15 fF on `t`, a 64 kΩ source resistance at vb, and the kit's ddnwpsub junctions of the wells on `t` and `nd`. Pass 2's replaces the allowance by the tiler's estimate of its own first run's layout, capacitance and resistance, scaled to the units drawn (section Sizing). The schematic figure is the same sizes without wiring, as the block's testbenches measure it.

| figure | pass | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|---|
| Zt (dBΩ) | 1 | 55.73 | 56.38 | 55.12 | 56.77 | ≥ 54 |
| Zt (dBΩ) | 2 | 55.19 | 55.74 | 54.73 | 56.31 |  |
| bandwidth (GHz) | 1 | 5.19 | 4.56 | 6.05 | 5.02 | ≥ 5 |
| bandwidth (GHz) | 2 | 4.63 | 4.10 | 5.38 | 4.47 |  |
| bandwidth on the schematic (GHz) | 1 | 5.75 | 5.06 | 6.69 | 5.56 | ≥ 5 |
| bandwidth on the schematic (GHz) | 2 | 5.66 | 5.05 | 6.50 | 5.41 |  |
| peaking (dB) | 1 | 0.71 | 0.64 | 0.94 | 0.52 | ≤ 1.5 |
| peaking (dB) | 2 | 0.85 | 1.02 | 0.88 | 0.96 |  |
| dip before the peak (dB) | 1 | −0.75 | −0.82 | −0.67 | −1.32 | ≥ −2 |
| dip before the peak (dB) | 2 | −1.12 | −1.06 | −1.22 | −1.74 |  |
| input noise (pA/√Hz) | 1 | 9.02 | 9.36 | 8.36 | 7.62 | ≤ 15 |
| input noise (pA/√Hz) | 2 | 9.42 | 9.90 | 8.56 | 7.94 |  |
| supply current, core (mA) | 1 | 2.140 | 1.825 | 2.539 | 1.787 | ≤ 4 with the bandgap |
| supply current, core (mA) | 2 | 1.578 | 1.347 | 1.868 | 1.312 |  |
| output DC level (V) | 1 | 0.5780 | 0.5936 | 0.5713 | 0.6465 |  |
| output DC level (V) | 2 | 0.5486 | 0.5648 | 0.5415 | 0.6201 |  |

The design value of the output DC level is pass 2's tt figure, 0.5486 V, which `morgm netlist` writes into build/benches/design.inc. Against the specification, pass 2 keeps:
- Zt 0.23 dB over the 0.5 dB guard band at fast (54.73 dBΩ), the least.
- Bandwidth −0.90 GHz at slow (4.10 GHz), short of the row, and +0.05 GHz on the schematic at slow, which sizing holds to the row.
- Peaking 1.02 dB at slow, 0.02 dB past the 1.0 dB that sizing holds, because the final figures take the bandgap's Iref, which the search does not know.
- Noise 5.1 pA/√Hz under the limit at slow.

## The pair's n-well junction

The n-well of M2 and M3 is tied to `t` and carries a junction to the substrate that sg13_lv_pmos leaves out. Sizing and prediction add it at the well's bias, and every testbench of the block adds the kit's ddnwpsub with the same area and perimeter (doc/tia.md, section Well junctions). The figures below come from the ac testbench on the schematic of `tia`, on the pass-1 design of commit 80c5c2a, before the crossings were sized and before pass 2. The column with the junction is the signoff run of that commit. The column without it is `signoff sim signoff/tia.toml ac --schematic` at each corner on the same commit, with a copy of benches/ac.sp that lacks the two ddnwpsub lines and the four lines that print their capacitance.

| corner | V(t) | junction on t | bandwidth with | bandwidth without | peaking with | peaking without |
|---|---|---|---|---|---|---|
| tt | 0.846 V | 60.69 fF | 5.816 GHz | 5.885 GHz | 0 | 0 |
| slow | 0.887 V | 60.59 fF | 5.107 GHz | 5.174 GHz | 0 | 0 |
| fast | 0.820 V | 56.09 fF | 6.796 GHz | 6.867 GHz | 0.058 dB | 0 |

The junction costs 1.3% of the bandwidth at slow and adds 0.06 dB of peaking at fast and none at tt and slow. On that design the slow corner still met 5 GHz on the schematic, by 0.11 GHz. The junction has entered sizing and prediction since.

## Sizing

The search walks a fixed grid in a fixed order, so every run gives the same answer with any number of workers. Each point fixes Vb (0.18 to 0.34 V), the M1 units (7 to 20), RD1 (0.8 to 2.8 kΩ), the pair unit (8 to 32 µm), the tail unit (8 to 64 µm) and Iref (80 to 300 µA). The grid holds 8,276,688 points, so a coarse part of it is swept first and the fine grid only around the best points found (README, section TIA core sizing). Within the search, Iref at each corner follows 1/R of a typical rppd, because the bandgap is sized after the TIA from its vb, Iref and node nb. In pass 2 every operating point carries the DC drops of the rails and of the wiring of `x`, `out` and `t` at each device terminal, from the estimate's resistance (section Wiring resistance). For each point, RD2 is set to VGS1/(ISS/2) at tt by a few iterations of the operating point, then the rppd widths are set for the largest corner current and CVB and CNB for at least 2 pF at the corner where each is least. A point is refused if it breaks the headroom rule, leaves a device below the tables' 0.1 V of VDS, overloads a rppd, or misses the RD2 balance by more than 1%, at any corner or at slow_cold. RF is then the least value on its grid that meets the transimpedance target at every corner and at slow_cold (55 dBΩ in pass 1, 54.5 dBΩ in pass 2, the guard band of finding 25), and CF the least that holds the peaking to 1.0 dB at all of them; a point whose CF then leaves a dip below −2 dB before the peak is refused, because a larger CF only deepens the dip. CF's capacitance is the kit's cmim value at each corner. The 24 swept points with the widest coarse bandwidth are then predicted in full, and the widest that meets every target, the dip included, is chosen. The bandwidth is the first −3 dB crossing in the model as in the benches, so a mid-band dip is the band edge.

The bandgap is then sized for the chosen point, and its predicted Iref at each corner replaces the 1/R estimate. Where that Iref takes the largest corner current of RD1 or RD2 past 0.3 mA per µm, the resistor is widened at the same value. The other rules are not checked again at the bandgap's Iref. On the design built, M3 at fast then keeps 49.9 mV over vdss in pass 2's model with the drops, 0.1 mV under the rule, where the block's schematic bench measures 57.8 mV (morgm:sizing:bandgap_iref in signoff/pending). The final figures, the operating points and the schematic test decks all use the bandgap's Iref.

While the coarse part holds no candidate, the fine grid is searched around the refused points nearest their first broken rule (the least shortfall in mV or mA per µm), because the rails' drops of pass 2 leave no coarse point that keeps every rule. The design file counts each refusal among the swept points by rule, device and corner, the first broken with the corners in the order tt, slow, fast, slow_cold, and its `[grid]` table gives, for each of the six swept quantities, its range, the chosen value and whether that lies on a bound.

| run | coarse points | refined points | sized | chosen |
|---|---|---|---|---|
| pass 1 | 3,600 | 50,714 | 1,544 | Vb 0.24 V, Iref 160 µA, M1 11, pair unit 16 µm, tail unit 24 µm |
| pass 2, first run (pass 1's layout) | 3,600 | 30,814 | 1,260 | Vb 0.21 V, Iref 120 µA, M1 12, pair unit 10 µm, tail unit 16 µm |
| pass 2, final run (the first run's layout) | 3,600 | 23,923 | 1,072 | the same |

Every choice lies inside its range on all six axes. The grid reached this size in three steps, each because pass 2 chose a bound: Vb 0.20 V and RD1 2.4 kΩ on the grid of 0.20 to 0.34 V and 0.8 to 2.4 kΩ, then Iref 120 µA and the 16 µm tail unit once those were widened. Under the headroom rule on vdss with the drops, the points left are those of low current, and the bandwidth falls with them. With the planned 10 mV of guard (60 mV over vdss) no point keeps the block's bandwidth row on its schematic at slow. A trial run of pass 1 with that rule and 200 finalists, on the sources of 5579ffe, came nearest at 4.94 GHz there (Vb 0.21 V, M1 11 units, RD1 2.4 kΩ, pair unit 12 µm, tail unit 32 µm, Iref 160 µA), before pass 2 adds the rails' drops. Sizing therefore holds the row's own 50 mV and requires the schematic prediction to meet 5 GHz at tt, slow and fast (morgm:sizing:headroom_guard in signoff/pending). With the guard, pass 2 had chosen Vb 0.20 V, Iref 120 µA, 14 units of M1, a 10 µm pair unit and a 16 µm tail unit, whose extracted core gave 3.79 GHz at slow and whose schematic gave 4.73 GHz there.

Pass 2 runs twice. Its first run reads pass 1's layout. On the design with the 10 mV guard, a single run moved the pair unit from 16 to 12 µm and the tail unit from 24 to 16 µm, and the pass-1 estimate scaled by drawn length read `out` at 25.22 fF where the layout of that design drew 28.56 fF, 13% more, because part of each array's wiring (the risers and exits) does not shrink with its units, and `morgm core --design` failed. The final run reads the layout of the first run, which lies near its own choice, and its layout passes the 10% check.

The fast-hot crossing (ff, 75 °C, 1.14 V, fast passives) was tried as a sizing corner like slow_cold, and left out. With it, and under the earlier rule of 50 mV over 2·ID/gm, 455 of the 500 points that kept the DC rules broke the headroom rule at fast_hot, 431 of them by M3 and 24 by M1 (a trial run of pass 1 with the refusals counted by device), pass 2 kept one point (Iref 120 µA, pair unit 10 µm, tail unit 40 µm), the extracted core gave 3.40 GHz at slow, the block's schematic fell to 4.45 GHz at slow, and the bandgap sized for it failed to start at fast in one of ten mismatch samples. The crossing stays open as morgm:sizing:fast_hot in signoff/pending, and neither form of the gm/ID tables holds it yet.

### Pass 2's reading of the layout

Each run of pass 2 reads the estimate of the layout before it (build/pass1/layout/tia_core.parasitics.json, then build/pass2/layout/tia_core.parasitics.json), which holds each net's capacitance to every other net in the whole core and, beside it, each array's own estimate drawn alone. It stops with an error, and writes no design, when the file is missing or garbled, when its digest is not that of the netlist the layout was drawn from, when it lacks a net of that netlist, or when it lacks an array of layout/arrays.toml; it never falls back to the allowance (tests/pass2.rs). Each array's part of every coupling is scaled by the array's drawn length at the point's sizes against the drawn one's (the width of every MOS unit over all fingers, a resistor's or a cmim's width), and the rest, the routing between arrays and what the arrays add to each other, is kept as drawn. Couplings between two AC grounds (vdd, vss, the midpoint of RD1, the resistor bodies) are left out.

`morgm core --design build/design/tia.toml` then holds the final layout's estimate of `in`, `x`, `out` and `t` to what pass 2 read, within 10%, and the build fails past it (`the_final_estimate_just_inside_and_just_past_ten_percent` in tests/pass2.rs). In the build of the CI section of the README:

| net | read by pass 2 | drawn | difference |
|---|---|---|---|
| in | 14.34 fF | 14.34 fF | +0.0% |
| x | 24.90 fF | 24.90 fF | +0.0% |
| out | 27.70 fF | 27.69 fF | −0.0% |
| t | 72.26 fF | 72.26 fF | −0.0% |

Two earlier layouts failed this check, and each led to a change of the router (section Core layout). First a wide vb drop landed 0.29 µm from the `in` drop in one layout and not in the other, and `in` came out 12.5% under what pass 2 read; then, with other nets kept 1 µm from `in`, `x` and `out`, `t` came out 10.05% under. With `t` among those nets, the four agreed within 3.5%, and with the doubled wires of `in`, `x` and `out` within 3.1% on the layout of d90c303. On the core of 1772d6b they agreed within 7.4%, `in` the furthest. On the design built they agree within 0.1%, because the first run of pass 2 chose the same sizes as the final run, so the final run reads the layout of its own design.

### Wiring budgets

Before the core is redrawn, pass 2 checks the budgets that the redrawn wiring must meet on Magic's extraction: 5 fF on `in`, 10 fF on `x`, 10 fF on `out` and 45 fF on `t`, against about 16, 35, 35 and 133 fF on d90c303's layout. `make budget` runs pass 2 on the estimate of pass 1's layout as `make pass2` does, with `--budget in=5,x=10,out=10,t=45` (`make budget BUDGET=...` for others):

    morgm size --estimate build/pass1/layout/tia_core.parasitics.json --netlist build/pass1/netlist/tia_core.spice --tables tables/gmid/extracted \
        --budget in=5,x=10,out=10,t=45 --out build/budget/tia.toml --bandgap-decks build/budget/decks --runs build/budget/runs

At every point that the search sizes, the couplings are first read and scaled to the point's units as in the subsection above, and then each named net gets the factor min(1, budget/total) of its total over those couplings, every other net the factor 1, and each coupling is multiplied by the smaller factor of its two nets. A coupling of a named net so keeps at most that net's factor of itself, and every named net ends at or under its budget (within the design file's rounding to five significant digits); a net coupled to a net with a smaller factor ends under it. A net under its budget keeps its couplings to every net that is not cut harder. Everything else of pass 2 runs as usual: the search, RF and CF chosen again, the bandgap and the final figures. The run writes only build/budget (its design file, which records the budgets under `[budget]` and says in its note that it is a trial, the bandgap's VBE decks and runs, and report.md, which `make budget` prints), and `morgm size` refuses a budget whose `--out` is either pass's design file, a net named twice, a net that the estimate's netlist lacks, and a value that is not a number of fF above 0 (tests/pass2.rs). `make budget` is not part of the build or of `make test`: it holds no limit, and it runs every time it is asked, in 12.5 s on 8 cores once pass 1's layout exists.

On the estimate of d90c303's pass-1 layout (digest fnv1a64:2e08f1c70a9f9c4c), the run of `make budget` chose Vb 0.24 V, 11 units of M1, RD1 1.7 kΩ, a pair unit of 16 µm, a tail unit of 40 µm, Iref 190 µA, RF 699 Ω at tt and CF 8.5 × 8.5 µm, which is pass 1's DC point (RD1 and RD2 drawn as in pass 1) with RF (2.45 µm against 2.55 µm) and CF (against 9 µm) chosen again, against pass 2's 0.25 V, 12 units, 1.6 kΩ, 16 µm, 32 µm and 160 µA on the drawn wiring. At that point the estimate scaled to its units holds 14.85, 32.61, 34.68 and 148.70 fF on `in`, `x`, `out` and `t`, and the budgets take them to 4.89, 9.95, 10.00 and 44.83 fF. Its predicted figures, without wiring resistance:

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Zt (dBΩ) | 55.44 | 56.08 | 54.83 | 56.42 |
| bandwidth (GHz) | 5.97 | 5.20 | 7.03 | 5.69 |
| peaking (dB) | 0.51 | 0.55 | 0.57 | 0.29 |
| dip before the peak (dB) | −1.24 | −1.26 | −1.24 | −1.82 |
| input noise (pA/√Hz) | 9.29 | 9.70 | 8.54 | 7.90 |
| supply current, core (mA) | 2.378 | 2.029 | 2.831 | 1.971 |

The slow bandwidth is 5.2015 GHz, so the budgets meet the 5.2 GHz that the redraw asks of them and are not tightened, but by 1.5 MHz: the same run with all four budgets scaled by one common factor gives 5.304, 5.255, 5.197, 5.192, 5.177, 5.153 and 5.106 GHz at slow for 0.8, 0.9, 1.01, 1.02, 1.05, 1.1 and 1.2, each at the same DC point, so an overshoot of 1% on all four already falls under 5.2 GHz. With sizing's peaking target at 1.2 dB in place of 1.0 dB (a one-off change of PEAKING_MARGIN_DB from 0.5 to 0.3 dB, reverted and not kept), the same budget run chose Vb 0.23 V, 11 units, RD1 2.0 kΩ, 16 µm, 32 µm, 180 µA, RF 674 Ω and CF 9 µm, and predicted 5.25 GHz at slow (5.2491) with 1.14 dB of peaking, 55.73 dBΩ and 10.07 pA/√Hz, its least Zt 54.51 dBΩ at fast against the 54.5 dBΩ of the guard band.

## Model

The small-signal model has the nodes `in`, `x`, `out`, `t`, `nb`, `nd` and `vb`. Each MOS device enters with gm, gds, its drain noise and a charge-conserving capacitance matrix built from the tables' Cgg, Cgd, Cdg and Cdd, with the bulk on the source as in every device of the core. The Cdg column was added to the tables for this, because with reciprocal capacitances alone the model read the peaking low against ngspice. VDS past the tables' 0.6 V (M2 and ML) is reached by extending the current with the table's own gds. Resistors carry the kit's sheet, head and temperature terms and their end capacitance, and CF the kit's cmim terms. In pass 2 each capacitor of the estimate joins its two nets, a net outside the model's nodes counting as AC ground. The model has no wiring resistance.

### Extracted-form tables

`morgm gmid` sweeps each MOS kind twice: in the kit's schematic form (w 4 µm, 2 fingers, pre_layout=1) into tables/gmid, and in the extracted form into tables/gmid/extracted, one 2 µm finger with pre_layout=0 and the drain and source of the first finger of the reference leaf morgm_nmos_w4_l0p13_ng2 (and its pmos twin), which layout/leaves.py draws in every build: the drain is half of the shared diffusion (0.38 µm², 2.38 µm) and the source the end one (0.68 µm², 4.68 µm), perimeters with the gate edge, as Magic extracts them. `reference_diffusions_match_klayout` in tests/extracted_form.rs holds those areas to KLayout's measure of the drawn leaf, and `extracted_table_row_against_a_finger_of_magics_extraction` extracts the leaf with Magic, simulates its first finger at tt, L 0.13 µm, VDS 0.4 V and VGS 0.6 V, and holds ID, gm/ID, Cgg, Cgd, Cdd and Csb of the table's row to it within 2%. At slow, L 0.13 µm, VDS 0.3 V and VGS 0.6 V, Cgg per µm is 1.358 fF in the schematic form and 1.188 fF in the extracted one for the nmos, and 1.248 and 0.875 fF for the pmos.

On the layout of commit eaf6da1, the model with the extracted form and the estimate gave 4.15 GHz and 1.03 dB of peaking at slow, where signoff's extraction with Magic's capacitance alone gave 4.14 GHz and 1.14 dB; with the schematic form it gave 3.79 GHz and 1.81 dB (a one-off probe that is not kept). The wiring resistance, which the model leaves out, took the extracted core of that layout to 3.84 GHz.

## Prediction against the schematic

tests/cases/tia_core/ holds one deck a corner for pass 1's design, written by `morgm size`. Each runs the netlist with an ideal vb, an ideal Iref at the bandgap's predicted value for the corner, 50 fF at `in`, the wiring allowance and both junctions. The model is run on the same circuit, and the test holds each figure to its band in the plan's table of predictions.

| corner | figure | predicted | simulated |
|---|---|---|---|
| tt | Zt (dBΩ) | 55.75 | 55.76 |
| tt | bandwidth (GHz) | 5.23 | 5.37 |
| tt | noise (pA/√Hz) | 9.09 | 9.25 |
| tt | supply (mA) | 2.140 | 2.141 |
| tt | peaking (dB) | 0.87 | 0.68 |
| slow | Zt (dBΩ) | 56.39 | 56.38 |
| slow | bandwidth (GHz) | 4.60 | 4.70 |
| slow | noise (pA/√Hz) | 9.43 | 9.61 |
| slow | supply (mA) | 1.825 | 1.828 |
| slow | peaking (dB) | 0.80 | 0.55 |
| fast | Zt (dBΩ) | 55.14 | 55.16 |
| fast | bandwidth (GHz) | 6.09 | 6.27 |
| fast | noise (pA/√Hz) | 8.44 | 8.56 |
| fast | supply (mA) | 2.539 | 2.537 |
| fast | peaking (dB) | 1.13 | 0.88 |
| slow_cold | Zt (dBΩ) | 56.78 | 56.73 |
| slow_cold | bandwidth (GHz) | 5.08 | 5.11 |
| slow_cold | noise (pA/√Hz) | 7.73 | 7.85 |
| slow_cold | supply (mA) | 1.787 | 1.786 |
| slow_cold | peaking (dB) | 0.82 | 0.25 |

Every figure is inside its band. The output level and tail current agree within 0.1 mV and 0.3%. The bandwidth is predicted 0.6 to 2.8% low and the peaking 0.20 to 0.58 dB high, the most at slow_cold.

## Arrays

The core's units are drawn in eleven array cells, each placed by `morgm tile` from the units of netlist/tia_core.spice. layout/arrays.toml names the devices of each array, its pattern and its ring, and `morgm netlist` writes each array's own part of the core as netlist/CELL.spice, which is the schematic of its LVS. A size changed in the design file therefore reaches the GDS and LEF with no hand edit. Every unit is one PCell with the netlist's finger count, so the two fingers of an M1 unit share their drain. Every row has a one-finger dummy at each end with all terminals on the ring's net, except the single cmim of CF, and every array has its own closed guard ring, which is also its only substrate or well tie.

| cell | devices | pattern | ring | area (µm²) | n-well |
|---|---|---|---|---|---|
| tia_input | M1, 12 units of 4 µm in 2 fingers | one row | ptap to vss | 168.41 | |
| tia_pair | M3 and M2, 4 units of 10 µm each in 5 fingers | four rows, M3 M2 M2 M3 from the bottom | ntap to t | 620.83 | 327.89 µm², 76.08 µm, on t |
| tia_tail | M4, 8 units of 16 µm in 8 fingers, and MREF, 1 unit | three rows of three, MREF in the middle | ntap to vdd | 483.60 | on vdd |
| tia_replica | MR, 1 unit as M3's | one row | ntap to nd | 64.65 | 64.65 µm², 32.68 µm, on nd |
| tia_rd1 | RD1, 2 rppd segments of w 1.7 µm and l 7.3 µm in series | one row | ptap to vss | 156.33 | |
| tia_rd2 | RD2, one rppd segment of w 1.8 µm and l 7.65 µm | one row | ptap to vss | 129.48 | |
| tia_feedback | RF, one rppd segment of w 1 µm and l 2.35 µm | one row | ptap to vss | 58.67 | |
| tia_cf | CF, one cap_cmim of 10 × 10 µm | one unit | ptap to vss | 183.41 | |
| tia_cvb | CVB, 44 units of 20 µm in 10 fingers, L 1 µm | six rows | ptap to vss | 3668.00 | |
| tia_cnb | CNB, 11 units of 20 µm in 10 fingers, L 1 µm | two rows | ntap to vdd | 1092.84 | on vdd |
| tia_load | ML, 1 unit of 5 µm in 2 fingers | one row | ptap to vss | 42.70 | |

The units are pass 2's, and the areas are the LEF sizes of the build of the CI section of the README. The pair's area includes its exits and risers outside the ring; its well is the ring's.

Inside an array, each drain and source strip continues on Metal1 to a strap above the row, and the gate contact bar below the row reaches its strap below. A dummy's gate joins its own source strip under the Activ, so a row has no strap for the dummies' gates. A bar or resistor head of 2 µm or more takes two stubs and two vias, and a resistor head on a rail reaches its strap over its whole width with a row of Via1. The nets that carry an array's DC current (layout/arrays.toml, `wide`: vss of M1, t and vss of the pair, vdd of the tail, of RD1 and of ML, vss of RD2 and ML, vb of CVB and iref of CNB) have 0.8 µm straps with two Via1 on each stub, at least 0.24 µm from the next strap (M2.e), and the router reaches every strap of such a net, not only the first. Nets strapped in more than one row are joined by Metal3 risers at the left. The top plate of CF leaves the MIM on a 1.64 µm TopMetal1 arm to a TopVia1 on a Metal5 island outside the bottom plate, and both plates drop to a Metal2 pad through Via4, Via3 and Via2.

In tia_pair, `x`, `out` and vb are strapped on Metal3 (`metal3` in layout/arrays.toml): each stub climbs from Metal1 through Via1, a Metal2 pad of 0.5 × 0.29 µm and Via2 to its Metal3 strap, so no Metal2 strap of these nets lies over the pair's well, which is `t`. The tiler refuses a drawing where one does (`tile::well_straps`, a Metal2 shape of such a net longer than 0.5 µm over an n-well). Each Metal3 strap runs west across the ring to its net's own 0.7 µm Metal4 riser outside the well, two Via3 at each strap, and the riser ends on a 0.9 µm Metal3 pad with two by two Via3 below the array (`x`, `out`) or above it (vb, `turned`), 1.8 µm from the next. That pad is the net's port. The Metal2 nets of the pair (`t` and vss) run east across the ring to 1.2 µm Metal3 risers outside it, with three by two Via2 on each strap, and the riser is the port. A port of tia_pair is thus labelled on Metal3 and the others on Metal2, and the LEF gives each pin its own metal. The devices of a centred pattern (the pair, the tail) share one centroid as drawn within 10 nm, or the tiler refuses the array; every row of such an array is drawn on the pitch of its tallest row for that reason.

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

`make caps` extracts each array with `signoff extract signoff/arrays.toml` and measures the capacitance of `in`, `x` and `out` with `morgm caps`, at 1 MHz with every port held at the slow corner's operating point of the design (vdd at 1.14 V) and every port but the measured one at AC ground. The schematic column is the array's own netlist in the kit's schematic form, and the extracted column is Magic's extraction, in which each finger is a device of its own with its measured diffusion and the wiring is drawn. The table is the run of `make caps` on 1e77bd0, an earlier pass-1 sizing with the arrays before the redraw, and `make caps` has not been run on the design built.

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

`morgm core` places the eleven arrays in the rows of layout/floorplan.toml and routes the nets between them into build/gds/tia_core.gds and build/lef/tia_core.lef. The rows, bottom first, are RF, CF, RD2 and ML, then M1, RD1 and MR, then the pair and the tail, then CVB, then CNB, each row filled from the left with 2 µm between cells and rows. The first two rows start 4 µm in, which leaves a channel at the core's west edge for the pair's `out` exit. This puts M1's drain strap right under the pair's `x` exit and RD1 beside it, so `x` is one short trunk, RF and CF under M1's gate strap, so `in` is a trunk a few micrometres long between them, the tail beside the pair's `t` risers, and RD2 and ML beside RF and CF on the `out` trunk. The decoupling arrays lie at the top, off the paths of `in`, `x` and `out`, and vb leaves the pair upward to CVB. The core of pass 2 measures 122.43 × 104.05 µm.

Each net that reaches two arrays or more gets a Metal3 drop from the strap of each array to one Metal4 trunk, at the free height nearest the median of its straps. A lone drop takes the free place along its strap nearest the middle of the net's other straps, so the trunk is no longer than the straps' spread. A drop may overlap another drop of its net, with which it merges, but not pass it closer than the space. vdd and vss have 2.4 µm drops and trunks with six vias across each junction (Via3 at 0.29 µm in the other direction, V3.b1), `t`, `nd`, vb and iref have 1.2 µm ones with three, and a long strap of theirs takes a drop every 20 µm. On a strap of 0.8 µm a drop takes two rows of Via2. The vdd port is labelled on the drop of tia_rd1 and the vss port on that of tia_input (`[ports]` in layout/floorplan.toml), the arrays whose rail currents lie furthest from the others; the other ports are labelled on their net's first drop. Before these rails, with 0.29 µm drops and single vias on these nets, the extracted core sat 70 mV low on vdd and 74 mV apart across `t` at slow, and its supply current was 10% under the schematic's. vb and iref carry no DC current, but they are wide as well: each joins its gates to its decoupling array (CVB, CNB) across the core, and the resistance of a narrow route sits in series with that capacitance, so the gates of M3 and M4 are no longer held at AC ground at a few GHz. With narrow vb and iref the extracted core gave 3.69 GHz and 1.99 dB of peaking at slow; wide, it gives 3.84 GHz and 1.49 dB (`signoff sim signoff/tia.toml core --corner slow` on each layout). `x` and `out` also carry DC current, but their wide drops added 10 fF to `out` and gave 3.60 GHz at slow against 3.68 GHz with narrow ones (runs made before the fallback below and before vb and iref were wide). With vb and iref wide, making `in`, `x` and `out` wide as well put 46.8 fF on `out` and gave 3.71 GHz with 0.72 dB of peaking at slow, so the three signal nets are not wide. They are doubled instead: 0.7 µm drops and trunks with two vias across each junction (two by two Via3, and two Via2 where the strap holds them), which halves the vias' resistance and more than halves the wires', for about 1 fF on each net. A wide net also falls back to one narrow drop on a strap with no room for wide ones. Every other net's drop or trunk keeps 1 µm from a wire of `in`, `x`, `out` or `t` (0.25 µm between other nets), so that a decoupling drop never lands beside a signal wire: without it a wide vb drop ran 6 µm along the `in` drop at 0.29 µm in pass 1's layout, and the wiring of `in` and `t` moved by more than 10% between the two passes' layouts (section Sizing, subsection Pass 2's reading of the layout). With it, `in` carried 14.5 fF on pass 2's layout with 0.29 µm wires, from 15.5 fF on the layout of commit eaf6da1. The ports are labelled on Metal3. The routing lives in src/route.rs, beside the tiler.

tia_core is DRC, LVS and pex clean in signoff with `parasitics = "rc"`, and `make test` runs the kit's antenna deck on it (`make antenna`) and fails on any violation or a missing report. The array cells are checked inside the core and no longer on their own.

### Redrawn for the fast nodes

The first drawn core (d90c303) lost 1.2 GHz at slow between its schematic (5.11 GHz) and its RC extraction (3.90 GHz), in the wiring of `in`, `x`, `out` and `t` and in the rails' resistance. The core was redrawn for these nets one change at a time, and each change was measured on the slow corner's extraction (`signoff sim signoff/tia.toml core --corner slow`) and with the tiler's estimate of the four nets, which `make wiring` holds within 3% of Magic on these layouts. "Shorted" is the same run with every wiring resistor at 1 mΩ, as `make shorted` does. These runs were made on the working tree between d90c303 and 1772d6b; steps 1 to 3 keep d90c303's design, and from step 4 on pass 2 sized again on each layout.

| step | change | in (fF) | x (fF) | out (fF) | t (fF) | slow (GHz) | peaking (dB) | shorted (GHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | d90c303 | 16.06 | 34.61 | 34.79 | 133.49 | 3.90 | 0.86 | 4.22 |
| 1 | the pair in four rows with `x`, `out` and vb on Metal3, the tail folded three by three around MREF, dummies' gates on their source, a first floorplan around the pair | 14.71 | 27.63 | 30.74 | 111.16 | 4.01 | 0.60 | 4.36 |
| 2 | wide straps on the nets of each array's DC current, reached at every strap | 14.87 | 28.04 | 30.89 | 124.72 | 3.97 | 1.11 | 4.33 |
| 3 | the vss port at M1, the vdd port at the tail | 14.87 | 28.04 | 30.89 | 124.72 | 4.06 | 1.52 | 4.33 |
| 4 | the floorplan of today, the pair's exits to the west, vb upward to CVB at the top; pass 2 again | 13.35 | 27.20 | 28.21 | 142.99 | 4.17 | 1.61 | 4.47 |
| 5 | doubled exits (0.7 µm risers, two Via3 a strap, two by two at the pad), two stubs on each wide bar and head | 13.39 | 28.20 | 28.94 | 142.89 | 4.17 | 1.39 | 4.44 |
| 6 | M2 in the middle rows of the pair, M3 outside | 13.39 | 27.25 | 29.46 | 143.17 | 4.17 | 1.37 | 4.45 |
| 7 | `t` narrow in the tail, its vdd wide | 13.39 | 27.25 | 29.46 | 131.77 | 4.12 | 0.77 | 4.47 |
| 8 | rails routed 2.4 µm, two Via1 on each stub of a wide strap, a row of Via1 across a rail's resistor head, the vdd port at RD1 | 14.03 | 27.59 | 29.89 | 134.40 | 4.12 | 0.77 | |

Steps 2 and 3 cost peaking with little bandwidth, and step 7 took most of it back: a wide `t` strap in the tail put 20 fF more on `t` (mostly to vdd) and, with less resistance along `t`, more peaking. Step 8 is what the rails needed for the core_rail_drop row: at fast, with the ports at M1 and the tail and 1.2 µm rails, a piece of vdd sat 9.3 mV and one of vss 7.5 mV from its port; with the vdd port at RD1 7.0 mV, and with 2.4 µm rails and the via rows 3.8 and 5.8 mV. The vss port at the pair instead of M1 gave 7.5 mV, and 1.2 µm wide straps in place of 0.8 µm no change.

The four-row pattern was kept against ABBA over BAAB. On the layout of step 6, with the same Metal3 straps and exits, ABBA over BAAB gave 13.20, 30.26, 30.31 and 152.21 fF on `in`, `x`, `out` and `t` and 4.11 GHz with 1.52 dB at slow; the pair alone held 14.01 fF of `x`, 17.08 fF of `out` and 58.32 fF of `t`, against 10.57, 16.25 and 49.34 fF in four rows.

Three more means were tried and not kept:
- CF's bottom plate, which faces the substrate, on `in` instead of `out` (the model costs `in` 0.109 GHz and `out` 0.114 GHz for 10 fF at slow). With pass 2 run again it put 18.51 fF on `in` and 34.99 fF on `out`, against 14.03 and 29.89 fF, and gave 4.05, 4.62 and 5.40 GHz at slow, tt and fast, so the bottom plate stays on `out`.
- RF's segment 1.5 µm from its ring instead of 0.5 µm. The segment's own coupling to the ring is small: tia_feedback's share of `in` went from 0.85 to 0.84 fF, while the larger cell lengthened the routes (14.03 to 14.13 fF on `in` and 29.90 to 30.05 fF on `out` by the estimate, on the design of step 8).
- The peaking margin, the next lever when the budgets cannot be drawn. With sizing's peaking target at 1.2 dB, pass 2 chose Iref 140 µA, M1 of 11 units, a pair unit of 12 µm and a tail unit of 24 µm, and the extracted core gave 4.19 GHz at slow but 1.54 dB of peaking at fast, past the core_peaking row. At 1.1 dB it chose Vb 0.24 V and Iref 190 µA and gave 4.12 GHz at slow with 1.20 dB at fast, no gain. The target stays at 1.0 dB.

On the redrawn core of 1772d6b the wiring resistance was worth about 8% of the slow bandwidth, and on the design built it is worth 5.2% (section The extracted core). Shorting one net's resistors at a time on the layout of step 5 gave 4.23 GHz for `t`, 4.22 for iref, 4.21 for `in` and for `out`, 4.20 for vdd and for vb, 4.18 for vss and for `x`, from 4.17 GHz. Shorting `x` also took the peaking from 1.39 to 1.18 dB and vb to 1.22 dB. These were one-off copies of the slow run (a script that is not kept); `make shorted` gives the total.

M1, the pair and the tail keep their 2 µm fingers. Fewer, longer fingers shorten the straps but leave the strips of the PCell as they are: their Metal1 strips run side by side over every finger's length, so the drain strips of M3 alone hold about 6 fF of `out` to `t` by the kit's Metal1 sidewall value, whatever the finger width. A 4 µm finger would also need its own reference leaf and extracted-form table, and it was not tried.

### The extracted core

The core testbench (benches/core_ac.sp) drives the extraction as the specification's bench drives the block, with vb and Iref from sources at the bandgap's predicted values and the wells' junctions on `t` and `nd`. The rows core_transimpedance, core_bandwidth, core_peaking, core_dip, core_noise and core_supply_current hold the specification's limits, and core_dip the lowest point before the peak at −2 dB or above. core_rail_drop holds rail_drop_mv, the largest difference at the operating point between any piece of vdd or vss of the extraction and its port, to 5 mV. The layout of d90c303 missed it at every corner, with 34.9, 29.6 and 41.5 mV on vdd and 21.6, 19.5 and 26.4 mV on vss at tt, slow and fast (`signoff run signoff/tia.toml --only spec`). The extracted figures are from the signoff run of the CI section of the README, on pass 2's layout, and pass 2's prediction is that of design/design.toml, which `morgm verify` holds to the extracted figures (doc/predictions.md).

| figure | form | tt | slow | fast | limit |
|---|---|---|---|---|---|
| Zt (dBΩ) | extracted | 55.10 | 55.64 | 54.62 | ≥ 54 |
| Zt (dBΩ) | pass 2's prediction | 55.19 | 55.74 | 54.73 | |
| bandwidth (GHz) | extracted | 4.60 | 4.06 | 5.34 | ≥ 5 |
| bandwidth (GHz) | pass 2's prediction | 4.63 | 4.10 | 5.38 | |
| peaking (dB) | extracted | 1.10 | 1.19 | 1.08 | ≤ 1.5 |
| peaking (dB) | pass 2's prediction | 0.85 | 1.02 | 0.88 | |
| dip before the peak (dB) | extracted | −0.99 | −0.94 | −1.08 | ≥ −2 |
| dip before the peak (dB) | pass 2's prediction | −1.12 | −1.06 | −1.22 | |
| input noise (pA/√Hz) | extracted | 9.82 | 10.31 | 8.93 | ≤ 15 |
| input noise (pA/√Hz) | pass 2's prediction | 9.42 | 9.90 | 8.56 | |
| supply current (mA) | extracted | 1.575 | 1.345 | 1.862 | ≤ 4 |
| supply current (mA) | pass 2's prediction | 1.578 | 1.347 | 1.868 | |
| rail drop (mV) | extracted | 3.73 | 3.44 | 4.14 | ≤ 5 |

The extracted core misses the bandwidth at tt and slow and meets it at fast, and the row stands in signoff/pending with its attempts. Every other core row is met at every corner. The block's schematic, which holds the same core in the schematic form and without wiring, reaches 5.08 GHz at slow (doc/tia.md, section Figures on the schematic), and the extracted core 20% less. The core of 1772d6b, sized without the wiring's resistance and with a larger current (Vb 0.23 V, Iref 200 µA, a tail unit of 40 µm), reached 4.69, 4.12 and 5.47 GHz at tt, slow and fast and missed the rail drop at fast with 5.82 mV.

Magic's extraction of the same GDS is not the same from run to run: two `signoff extract` runs of one layout split the nets into differently named pieces and resistors. On the layout of d90c303, the signoff run of `make test` on this machine before its clean-clone run gave 4.43, 3.90 and 5.15 GHz and 0.95, 0.89 and 1.05 dB at tt, slow and fast, against 4.42, 3.90 and 5.14 GHz and 0.91, 0.86 and 1.01 dB in the clean-clone run, so a row near its limit can move by that much between runs.

On the layout of d90c303, before the wiring's resistance entered the model, pass 2's prediction read the slow bandwidth 8% high against the extraction and the peaking within 0.01 dB. Shrinking every wiring resistance of that slow extraction by 1000 in a copy of its run folder gave 4.22 GHz and 1.01 dB, which was pass 2's prediction (`make shorted` now measures this; see below). Shrinking those of one net at a time gave 3.98 GHz for vss, 3.95 for `t`, 3.95 for `out`, 3.95 for vdd, 3.94 for `in`, 3.94 for vb and iref together and 3.91 for `x`, from 3.90 GHz (a one-off script that is not kept). Before `in`, `x` and `out` were doubled, the same probe on `x` alone took the peaking at slow from 1.42 to 0.90 dB, the resistance from M1's drain to the gates of M2 adding phase in the loop, and the doubled wires took it to 0.86 to 0.89 dB in the runs of this layout, with the bandwidth unchanged.

`make shorted` measures the wiring's share on each layout. It runs `signoff sim signoff/tia.toml core --corner slow`. `morgm shorted` then copies that run's folder (build/signoff/tia.sim.core/spec/core/slow, which holds signoff's deck run.sp, the extracted netlist cells.spice and the bench's outputs) twice into build/shorted. In one copy it sets every wiring resistor of the extracted tia_core to 1 mΩ: every R element between two pieces of one net, 3308 of them on the layout of d90c303. The devices are X instances of the kit's subcircuits and keep their values, and so do signoff's Rfloat paths from floating metal to ground (11 on that layout). It runs both copies in ngspice with one thread each and signoff's own .spiceinit, reads each with the core bench's post step, and writes build/shorted.md. `make shorted` on the layout of d90c303 gives 3.90 GHz as extracted (3.9016 GHz; the unchanged copy gives the same figure) and 4.22 GHz with the wiring shorted (4.2226 GHz), +8.2%. In the same run the peaking goes from 0.88 to 1.01 dB, Zt from 56.20 to 55.91 dBΩ, the input noise from 10.05 to 9.52 pA/√Hz, and the rails' drop from 29.6 mV to under 1 µV. The shorted figure matches the earlier probe, 4.22 GHz. It no longer depends on how Magic splits the nets: three runs of this layout came out at 4.2226 GHz each, while their extracted figure ran from 3.9016 to 3.9043 GHz. The target takes 27 s on this machine after `make all` (8 cores), and it is not part of `make test`. On the redrawn core of 1772d6b, `make shorted` gave 4.116 GHz as extracted and 4.449 GHz shorted, +8.09%, with 0.69 and 0.95 dB of peaking, against the budget of 2%. On the design built, which pass 2 chooses with the wiring's resistance in its model, `make shorted` on 8e29153 gives 4.060 GHz as extracted and 4.270 GHz shorted, +5.17%, with 1.18 dB of peaking in both, Zt from 55.64 to 55.17 dBΩ and the input noise from 10.28 to 9.72 pA/√Hz. The row morgm:resistance:wiring in signoff/pending keeps it.

Of the resistance, the largest parts lie between the pins and the devices: in the extracted netlist at slow of commit 38f9279, the drains of the pair lay 62 to 95 Ω from `out`, the gates of M2 71 to 104 Ω from `x`, and the gates of M1 about 55 Ω from `in`, through single 9 Ω vias and 0.29 µm drops, trunks and straps. Shrinking chosen resistances of that extracted netlist by 1000 in a copy of the slow run gave 3.82 GHz for `in`, `x` and `out` alone, 3.90 GHz for iref, vb and `nd`, and 4.21 GHz for all of them, from 3.69 GHz; the script was a one-off and is not kept. The rest of the gap to 5 GHz is capacitance: the model with the drawn capacitance and no resistance gives 4.21 GHz at slow, and most of the wiring on `x` and `out` lies inside tia_input and tia_pair (section Arrays).

### Parasitic estimate

`morgm core` also writes TREE/layout/tia_core.parasitics.json (build/pass1 for pass 1, build for pass 2): every net's capacitance to the substrate (vss, which the rings tie) and to every other net, the sum over all of them, a digest (64-bit FNV-1a) of the netlist that the core was drawn from, and each array's own estimate drawn alone, which pass 2 scales. It is made in src/parasitics.rs from every shape that the tiler and router draw and every leaf that they place. A transistor leaf gives its Metal1 strips, its gates (over the Activ and beyond it) and its diffusions between the gates, each on the net of its terminal. An rppd leaf gives its Metal1 heads and its body, a floating node of its own as in Magic. A cmim leaf gives its TopMetal1 and Metal5 plates and the MIM between them. The values are the nominal ones of the kit's Magic rules (ihp-sg13g2-extract.tech, section `variants ()`), read from the kit at each run, and they are applied as Magic applies them:

- area over the nearest conductor below, or over the substrate or an n-well where there is none. A gate over the Activ counts with poly's area value, and its sides, which face diffusion, take no fringe;
- fringe from each edge that faces space, spread over the 8 µm side halo with the density of 0.6366·atan(m·d), where d is the distance from the edge and m is 0.02 times the area value of the pair. The nearest conductor below or above at each place takes its share, and the substrate keeps the rest. A facing shape on the same plane ends the fringe where it starts;
- sidewall to that facing shape, the value times the length over the gap plus the offset, with the offset cut to 0.01 µm as Magic reads it.

These rules were found by extracting small layouts with Magic 8.3.629 and the kit's magicrc, with the commands of signoff's capacitance extraction. tests/fixtures/parasitics/magic.py writes them from tests/cases/parasitics/shapes.toml into magic.csv (19 layouts, 59 capacitors: lone and paired wires on Metal1 to Metal4 and poly, wires over and beside a plate below, a crossing, a wire over an n-well, a stack of three metals, a short wire between two long ones, and two transistors). `the_estimate_of_small_layouts_agrees_with_magic` in tests/parasitics.rs holds every one of them within 2% or 3 aF.

`make wiring` (in `make test`) runs `signoff extract signoff/tia.toml tia_core` on the same GDS and `morgm wiring`, which refuses an estimate of another netlist's digest, sums every capacitor of build/extracted/tia_core.spice on each net, and fails unless the estimate of `in`, `x`, `out` and `t` lies within 0.67 to 1.5 of it; it also holds each of these nets to its wiring budget (section Wiring budgets). On the layout of d90c303 (`make wiring`, build/wiring.md):

| net | estimated fF | extracted fF | ratio |
|---|---|---|---|
| in | 16.06 | 16.14 | 0.995 |
| x | 34.61 | 34.89 | 0.992 |
| out | 34.79 | 35.21 | 0.988 |
| t | 133.49 | 132.63 | 1.007 |

Over all nets the estimate summed to 858.1 fF on that layout against 835.1 fF in Magic's extraction, a ratio of 1.028, and 879.6 fF against 855.0 fF, a ratio of 1.029, on the core of 1772d6b. On the design built it sums to 759.65 fF against 737.19 fF, a ratio of 1.031 (`morgm verify` after the signoff run of the CI section of the README), and `morgm verify` holds the sum to signoff's tia_core.wiring_fF in the locked band (doc/predictions.md). On d90c303 the supplies agreed less well: the estimate put 54.7 fF between vdd and vss where Magic found 34.7 fF, and vss carried 545 fF against 520 fF. The cause was not found, and it does not reach `in`, `x`, `out` or `t`.

Of d90c303's estimate, `in` had 11.5 fF to vss, 1.61 fF to `out`, 1.38 fF to `x` and 0.80 fF to vb; `x` had 14.4 fF to vss, 9.1 fF to `t` and 5.1 fF to vb; `out` had 14.4 fF to vss, 11.7 fF to `t` and 3.8 fF to vb; `t` had 46.8 fF to vdd, 32.0 fF to vss, 13.4 fF to iref and 11.7 fF to `out`. Against the target of 10 fF on each of `in`, `x` and `out`, `in` was 6 fF over and `x` and `out` about 25 fF over, most of it inside tia_input and tia_pair (section Arrays).

### Wiring resistance

The estimate also holds the wiring resistance of every routed net that a unit's terminal touches (`in`, `x`, `out`, `t`, vb, iref, nd, vdd and vss), as a tree under `resistance` in the same file (src/resistance.rs). Each net has one node per array that carries it and a node `port` where the core has a port of its name, the route's resistance between those nodes, and a branch from each device terminal to its array's node:

| field | meaning |
|---|---|
| nodes | the arrays that the route reaches, by name, and `port` |
| route | (node, node, Ω) for each pair that the route joins, the route reduced exactly to the nodes with the metal of each array that it meets shorted |
| branches | device, terminal (d, g, s; 1, 2), array, units, length_um (as sizing::array_lengths gives it), stub_ohm and strap_ohm |

The route's figures come from its drops, trunk and vias alone, so the route is counted once between driver and load. A branch runs from the terminal's pins in the array, all units shorted, to the points where the route meets the array, shorted. stub_ohm is that path with the net's straps and those points taken as one node, and strap_ohm is the rest, so pass 2 can scale the stubs with 1/units and the straps with the array's length.

The resistances come from a graph of every shape of the net. On each wire a node sits wherever something joins it (a touching shape of its layer, a via, a pin, the port's label), and neighbouring nodes are joined by the sheet value times their distance along the wire over its width. Vias that Magic reads as one contact (gaps up to 0.22 µm) are one resistor, the via's value over the count of cuts, and a contact larger than one cut counts as the cuts that fit in it (three on RF's 0.86 µm head). The values are the nominal ones of the kit's Magic rules (`resist` and `contact` of `variants (),(lvs)`): 110 mΩ/sq on Metal1, 88 on Metal2 to Metal5 and 18 on TopMetal1, 9 Ω a via, 2.2 Ω a TopVia1, 15 Ω a contact on poly and 17 Ω on diffusion. Poly and diffusion have no sheet value there, so Magic and the estimate take them as ideal. A drain or source reaches its leaf's Metal1 through the leaf's own contacts, which `morgm core` reads from leaves.gds. The network is reduced by eliminating one node at a time, the one of fewest neighbours first, which adds about 0.1 s to the 0.7 s of `morgm core`.

`make wiring` runs `morgm resistance` after the extraction. It takes the resistance from the `in` port to M1's gates and from M1's sources to the `vss` port in the estimate (the route from the port to tia_input and M1's branch) and in build/extracted/tia_core.spice (the wiring resistors of the net from the port's node to the terminals of every extracted finger of M1, shorted), and fails unless each ratio lies within 0.67 to 1.5, which catches a factor of two that the bandwidth alone would not show. In the build of the CI section of the README (build/resistance.md):

| path | estimated Ω | extracted Ω | ratio |
|---|---|---|---|
| in port to M1's gates | 12.88 | 12.93 | 0.996 |
| M1's sources to vss port | 1.11 | 1.23 | 0.903 |

tests/resistance.rs holds a strap, a via array, a branch and a route of two and of three arrays to hand calculations, a route counted twice to a failure, the band just inside and past each end, and a missing kit value and a garbled extraction to failures.

### Wiring budgets

layout/wiring.toml gives each fast net a budget of wiring in Magic's extraction of tia_core: 5 fF on `in`, 10 fF on `x`, 10 fF on `out` and 45 fF on `t`. The wiring of a net is the sum of every capacitor of the extracted netlist on it, its pieces NET__* counted as NET, as in the section above. `make wiring` extracts tia_core with signoff/tia.toml and each of the eleven arrays alone with signoff/arrays.toml, a configuration for `signoff extract` only (`signoff run` reads signoff/tia.toml alone). `morgm wiring` (src/wiring.rs) then splits each budgeted net into the share of each array that carries it, the net's wiring in that array's own extraction, and the share of the route, the core's figure less the arrays' sum. An array carries a net when the net is a port of the array's netlist, build/netlist/CELL.spice. The route's share is thus all that placing and routing change: the wires between the arrays, and whatever a neighbour or a wire over an array adds to the array's own wiring.

A net past its budget fails unless signoff/pending lists a row `morgm:wiring:NET` that gives its figure in fF, and such a row under a net that meets its budget (the budget itself included) fails as well, so that it is removed once the net is met. A net missing from the core's extraction or from that of an array that carries it, and a missing or garbled budget, pending, netlist or extracted file, fail too. tests/wiring.rs holds each of these, and the split on a hand-made core of three arrays (tests/cases/wiring).

The run of `make wiring` on the layout of d90c303 (build/wiring.md):

| net | budget fF | extracted fF | arrays fF | each array fF | route fF |
|---|---|---|---|---|---|
| in | 5 | 16.14 | 10.53 | tia_input 7.04, tia_feedback 0.95, tia_cf 2.55 | 5.61 |
| x | 10 | 34.89 | 27.68 | tia_input 10.34, tia_pair 15.04, tia_rd1 2.30 | 7.21 |
| out | 10 | 35.21 | 25.51 | tia_pair 18.36, tia_rd2 2.08, tia_feedback 0.95, tia_load 0.95, tia_cf 3.17 | 9.70 |
| t | 45 | 132.63 | 109.07 | tia_pair 57.65, tia_tail 51.42 | 23.55 |

Every net was past its budget. The run of `make wiring` on the redrawn core of 1772d6b:

| net | budget fF | extracted fF | arrays fF | each array fF | route fF |
|---|---|---|---|---|---|
| in | 5 | 14.14 | 10.00 | tia_input 6.58, tia_feedback 0.95, tia_cf 2.48 | 4.14 |
| x | 10 | 27.81 | 22.95 | tia_input 10.34, tia_pair 10.59, tia_rd1 2.02 | 4.86 |
| out | 10 | 30.33 | 23.60 | tia_pair 16.39, tia_rd2 2.20, tia_feedback 0.95, tia_load 0.84, tia_cf 3.23 | 6.73 |
| t | 45 | 132.18 | 114.83 | tia_pair 47.36, tia_tail 67.47 | 17.35 |

The redraw took 12% from `in`, 20% from `x` and 14% from `out`, most of it from the pair (15.04 to 10.59 fF of `x`, 18.36 to 16.39 fF of `out`) and from the routes, whose share fell by 26 to 33%. `t` is where it was: the pair lost 10 fF of it and the route 6 fF, but pass 2 chose a tail of 40 µm units in place of 32 µm, and the tail carries 16 fF more. Every net was still past its budget.

The run of `make wiring` in the build of the CI section of the README, on the design built (pair units of 10 µm, tail units of 16 µm):

| net | budget fF | extracted fF | arrays fF | each array fF | route fF |
|---|---|---|---|---|---|
| in | 5 | 14.40 | 10.39 | tia_input 6.58, tia_feedback 0.95, tia_cf 2.86 | 4.01 |
| x | 10 | 25.07 | 19.79 | tia_input 10.34, tia_pair 7.75, tia_rd1 1.70 | 5.28 |
| out | 10 | 28.01 | 19.19 | tia_pair 12.33, tia_rd2 1.47, tia_feedback 0.95, tia_load 0.84, tia_cf 3.60 | 8.82 |
| t | 45 | 70.99 | 65.33 | tia_pair 34.97, tia_tail 30.36 | 5.66 |

Every net is past its budget, and signoff/pending lists all four with these figures and the attempts of section Redrawn for the fast nodes. The arrays carry 72% of `in`, 79% of `x`, 69% of `out` and 92% of `t`, and their sum alone is past the budget on every net. tia_input alone is past the budget of `in`, and tia_pair alone past that of `out`.
