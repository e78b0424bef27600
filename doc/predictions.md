# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file carries two predictions at each corner. `prediction` includes the wiring allowance (10 fF on each of `in`, `x` and `out`, 15 fF on `t`) and is the one that sizing judges and the extracted netlist will be held to. `schematic` is the same model with no wiring, as the schematic testbenches have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The supply current is the core's prediction plus the bandgap's own current, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

The figures of the block are measured on the schematic, because the block has no layout yet. The wiring figure of tia_core is judged once, on the layout: the sum of the tiler's estimate over every net (build/pass1/layout/tia_core.parasitics.json) against signoff's tia_core.wiring_fF, 833.36 against 809.93 fF, a ratio of 1.029, in the run of `make test` on the commit that the CI section of the README names (doc/tia_core.md, section Parasitic estimate).

## Schematic, pass 1

Printed by `morgm verify` after the signoff run of the CI section of the README. The first line is the wiring of tia_core's layout; the rest are measured on the schematic.

| corner | figure | form | predicted | measured | ratio or difference | band | status |
|---|---|---|---|---|---|---|---|
| layout | tia_core.wiring_fF | estimate | 833.3559 | 809.9336 | 1.0289 | ratio 0.67 to 1.5 | inside |
| tt | ac.zt_dbohm | schematic | 55.7610 | 55.7688 | -0.0078 | difference -2 to 2 | inside |
| tt | ac.bw_ghz | schematic | 5.6501 | 5.8157 | 0.9715 | ratio 0.75 to 1.33 | inside |
| tt | ac.peaking_db | schematic | 0.1982 | 0.0000 | 0.1982 | difference -1 to 1 | inside |
| tt | noise.in_pa_rthz | schematic | 8.8129 | 8.9666 | 0.9829 | ratio 0.75 to 1.33 | inside |
| tt | op.idd_ma | schematic | 2.2473 | 2.2518 | 0.9980 | ratio 0.85 to 1.18 | inside |
| tt | op.vout_v | schematic | 0.5764 | 0.5766 | -0.0003 | difference -0.05 to 0.05 | inside |
| tt | bandgap.vb_v | schematic | 0.2500 | 0.2492 | 0.0008 | difference -0.02 to 0.02 | inside |
| tt | bandgap.iref_ua | schematic | 159.9600 | 160.2200 | 0.9984 | ratio 0.85 to 1.18 | inside |
| slow | ac.zt_dbohm | schematic | 56.3990 | 56.3893 | 0.0097 | difference -2 to 2 | inside |
| slow | ac.bw_ghz | schematic | 4.9796 | 5.1071 | 0.9750 | ratio 0.75 to 1.33 | inside |
| slow | ac.peaking_db | schematic | 0.2486 | 0.0000 | 0.2486 | difference -1 to 1 | inside |
| slow | noise.in_pa_rthz | schematic | 9.1798 | 9.3401 | 0.9828 | ratio 0.75 to 1.33 | inside |
| slow | op.idd_ma | schematic | 1.9219 | 1.9281 | 0.9968 | ratio 0.85 to 1.18 | inside |
| slow | op.vout_v | schematic | 0.5921 | 0.5922 | -0.0001 | difference -0.05 to 0.05 | inside |
| slow | bandgap.vb_v | schematic | 0.2514 | 0.2506 | 0.0008 | difference -0.02 to 0.02 | inside |
| slow | bandgap.iref_ua | schematic | 140.5600 | 142.1140 | 0.9891 | ratio 0.85 to 1.18 | inside |
| fast | ac.zt_dbohm | schematic | 55.1470 | 55.1702 | -0.0232 | difference -2 to 2 | inside |
| fast | ac.bw_ghz | schematic | 6.5819 | 6.7955 | 0.9686 | ratio 0.75 to 1.33 | inside |
| fast | ac.peaking_db | schematic | 0.3208 | 0.0583 | 0.2625 | difference -1 to 1 | inside |
| fast | noise.in_pa_rthz | schematic | 8.1546 | 8.2721 | 0.9858 | ratio 0.75 to 1.33 | inside |
| fast | op.idd_ma | schematic | 2.6623 | 2.6641 | 0.9993 | ratio 0.85 to 1.18 | inside |
| fast | op.vout_v | schematic | 0.5697 | 0.5698 | -0.0001 | difference -0.05 to 0.05 | inside |
| fast | bandgap.vb_v | schematic | 0.2499 | 0.2489 | 0.0010 | difference -0.02 to 0.02 | inside |
| fast | bandgap.iref_ua | schematic | 184.9700 | 183.9900 | 1.0053 | ratio 0.85 to 1.18 | inside |

Every figure lies inside its band. The bandwidth is predicted 2.5 to 3.1% low and the peaking 0.20 to 0.26 dB high, as in the core's own comparison (doc/tia_core.md, section Prediction against the schematic), so the model errs on the safe side of both rows.
