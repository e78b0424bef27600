# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file that verify reads is pass 2's, build/design/tia.toml. It carries two predictions at each corner. `prediction` includes the drawn wiring that pass 2 read from the tiler's estimate, scaled to its units, with the extracted form's tables, and is held to the core bench on the extracted tia_core (figures core.*). `schematic` is the same sizes with the schematic form's tables and no wiring, as the schematic testbenches of the block have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The block's supply current is the core's prediction plus the bandgap's own current, the core bench's is the core's alone, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

The figures of the block are measured on the schematic, because the block has no layout yet; the core's are measured on its extraction. The wiring figure of tia_core is judged once, on the layout: the sum of the tiler's estimate over every net (build/layout/tia_core.parasitics.json) against signoff's tia_core.wiring_fF, 759.65 against 737.19 fF, a ratio of 1.031. At slow, verify also holds the predicted sources of M4 and MREF to the extracted core's operating point within 2 mV, the rails' drop that the model now solves: 1.1393 against 1.1392 V for both.

Our aim is ±5% on bandwidth and noise, ±0.5 dB on Zt and peaking and ±10 mV on the output level, inside the locked bands, and verify prints each core figure against it in its last column. With the wiring's resistance in the model, pass 2's prediction of the extracted core lies inside that aim at every corner: the bandwidth 0.7 to 0.9% high, the noise 3.9 to 4.1% low, Zt 0.10 to 0.12 dB high and the supply current within 0.4%. The peaking is read 0.17 to 0.24 dB low, inside the aim, and its cause is not known. Before the resistance entered the model, on the design of 1772d6b, the bandwidth was read 7 to 9% high and the noise 7% low.

## Pass 2, the schematic of the block and the extracted core

Printed by `morgm verify` at the end of .ci/run on a clean clone of 4204f3b. The first line is the wiring of tia_core's layout, the core.* lines are measured on the extracted core, and the rest on the schematic of the block.

| corner | figure | form | predicted | measured | ratio or difference | band | status | aim |
|---|---|---|---|---|---|---|---|---|
| layout | tia_core.wiring_fF | estimate | 759.6505 | 737.1949 | 1.0305 | ratio 0.67 to 1.5 | inside |  |
| tt | ac.zt_dbohm | schematic | 54.6990 | 54.7253 | -0.0263 | difference -2 to 2 | inside |  |
| tt | ac.bw_ghz | schematic | 5.6599 | 5.7180 | 0.9898 | ratio 0.75 to 1.33 | inside |  |
| tt | ac.peaking_db | schematic | 0.1182 | 0.0000 | 0.1182 | difference -1 to 1 | inside |  |
| tt | noise.in_pa_rthz | schematic | 9.1597 | 9.2334 | 0.9920 | ratio 0.75 to 1.33 | inside |  |
| tt | op.idd_ma | schematic | 1.7029 | 1.7076 | 0.9972 | ratio 0.85 to 1.18 | inside |  |
| tt | op.vout_v | schematic | 0.5480 | 0.5482 | -0.0002 | difference -0.05 to 0.05 | inside |  |
| tt | bandgap.vb_v | schematic | 0.2099 | 0.2091 | 0.0008 | difference -0.02 to 0.02 | inside |  |
| tt | bandgap.iref_ua | schematic | 119.9400 | 121.0080 | 0.9912 | ratio 0.85 to 1.18 | inside |  |
| tt | core.zt_dbohm | extracted | 55.1940 | 55.0952 | 0.0988 | difference -2 to 2 | inside | inside |
| tt | core.bw_ghz | extracted | 4.6301 | 4.5968 | 1.0072 | ratio 0.75 to 1.33 | inside | inside |
| tt | core.peaking_db | extracted | 0.8540 | 1.0963 | -0.2423 | difference -1 to 1 | inside | inside |
| tt | core.in_pa_rthz | extracted | 9.4219 | 9.8215 | 0.9593 | ratio 0.75 to 1.33 | inside | inside |
| tt | core.idd_ma | extracted | 1.5776 | 1.5747 | 1.0019 | ratio 0.85 to 1.18 | inside |  |
| slow | ac.zt_dbohm | schematic | 55.2780 | 55.2918 | -0.0138 | difference -2 to 2 | inside |  |
| slow | ac.bw_ghz | schematic | 5.0478 | 5.0820 | 0.9933 | ratio 0.75 to 1.33 | inside |  |
| slow | ac.peaking_db | schematic | 0.3785 | 0.1517 | 0.2268 | difference -1 to 1 | inside |  |
| slow | noise.in_pa_rthz | schematic | 9.5729 | 9.6564 | 0.9914 | ratio 0.75 to 1.33 | inside |  |
| slow | op.idd_ma | schematic | 1.4592 | 1.4648 | 0.9962 | ratio 0.85 to 1.18 | inside |  |
| slow | op.vout_v | schematic | 0.5643 | 0.5644 | -0.0001 | difference -0.05 to 0.05 | inside |  |
| slow | bandgap.vb_v | schematic | 0.2109 | 0.2101 | 0.0008 | difference -0.02 to 0.02 | inside |  |
| slow | bandgap.iref_ua | schematic | 105.3800 | 107.3650 | 0.9815 | ratio 0.85 to 1.18 | inside |  |
| slow | core.zt_dbohm | extracted | 55.7370 | 55.6360 | 0.1010 | difference -2 to 2 | inside | inside |
| slow | core.bw_ghz | extracted | 4.0955 | 4.0598 | 1.0088 | ratio 0.75 to 1.33 | inside | inside |
| slow | core.peaking_db | extracted | 1.0169 | 1.1887 | -0.1718 | difference -1 to 1 | inside | inside |
| slow | core.in_pa_rthz | extracted | 9.9030 | 10.3060 | 0.9609 | ratio 0.75 to 1.33 | inside | inside |
| slow | core.idd_ma | extracted | 1.3467 | 1.3453 | 1.0010 | ratio 0.85 to 1.18 | inside |  |
| slow | core.m4_source_v | extracted | 1.1393 | 1.1392 | 0.0001 | difference -0.002 to 0.002 | inside |  |
| slow | core.mref_source_v | extracted | 1.1393 | 1.1392 | 0.0001 | difference -0.002 to 0.002 | inside |  |
| fast | ac.zt_dbohm | schematic | 54.1990 | 54.2275 | -0.0285 | difference -2 to 2 | inside |  |
| fast | ac.bw_ghz | schematic | 6.5042 | 6.5903 | 0.9869 | ratio 0.75 to 1.33 | inside |  |
| fast | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |  |
| fast | noise.in_pa_rthz | schematic | 8.3813 | 8.4274 | 0.9945 | ratio 0.75 to 1.33 | inside |  |
| fast | op.idd_ma | schematic | 2.0116 | 2.0131 | 0.9993 | ratio 0.85 to 1.18 | inside |  |
| fast | op.vout_v | schematic | 0.5409 | 0.5410 | -0.0001 | difference -0.05 to 0.05 | inside |  |
| fast | bandgap.vb_v | schematic | 0.2100 | 0.2089 | 0.0011 | difference -0.02 to 0.02 | inside |  |
| fast | bandgap.iref_ua | schematic | 138.6100 | 138.9000 | 0.9979 | ratio 0.85 to 1.18 | inside |  |
| fast | core.zt_dbohm | extracted | 54.7340 | 54.6172 | 0.1168 | difference -2 to 2 | inside | inside |
| fast | core.bw_ghz | extracted | 5.3752 | 5.3399 | 1.0066 | ratio 0.75 to 1.33 | inside | inside |
| fast | core.peaking_db | extracted | 0.8772 | 1.0796 | -0.2024 | difference -1 to 1 | inside | inside |
| fast | core.in_pa_rthz | extracted | 8.5622 | 8.9263 | 0.9592 | ratio 0.75 to 1.33 | inside | inside |
| fast | core.idd_ma | extracted | 1.8682 | 1.8619 | 1.0034 | ratio 0.85 to 1.18 | inside |  |

Every figure lies inside its band.
