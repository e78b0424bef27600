# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file carries two predictions at each corner. `prediction` includes the wiring allowance (10 fF on each of `in`, `x` and `out`, 15 fF on `t`) and is the one that sizing judges and the extracted netlist will be held to. `schematic` is the same model with no wiring, as the schematic testbenches have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The supply current is the core's prediction plus the bandgap's own current, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

So far every figure is measured on the schematic, because no block has a layout. The wiring figure of tia_core waits on its layout and on the tiler's estimate, and stays open in signoff/pending.

## Schematic, pass 1

Printed by `morgm verify` after the signoff run of the CI section of the README.

| corner | figure | form | predicted | measured | ratio or difference | band | status |
|---|---|---|---|---|---|---|---|
| tt | ac.zt_dbohm | schematic | 55.7310 | 55.7260 | 0.0050 | difference -2 to 2 | inside |
| tt | ac.bw_ghz | schematic | 5.7770 | 5.9492 | 0.9711 | ratio 0.75 to 1.33 | inside |
| tt | ac.peaking_db | schematic | 0.3701 | 0.1057 | 0.2644 | difference -1 to 1 | inside |
| tt | noise.in_pa_rthz | schematic | 8.6372 | 8.7796 | 0.9838 | ratio 0.75 to 1.33 | inside |
| tt | op.idd_ma | schematic | 2.2035 | 2.2079 | 0.9980 | ratio 0.85 to 1.18 | inside |
| tt | op.vout_v | schematic | 0.5882 | 0.5885 | -0.0003 | difference -0.05 to 0.05 | inside |
| tt | bandgap.vb_v | schematic | 0.2600 | 0.2592 | 0.0008 | difference -0.02 to 0.02 | inside |
| tt | bandgap.iref_ua | schematic | 150.0100 | 150.0770 | 0.9996 | ratio 0.85 to 1.18 | inside |
| tt | tia_core.wiring_fF | layout |  |  |  | ratio 0.67 to 1.5 | open: the tiler writes no wiring estimate of tia_core and tia_core has no layout yet (morgm:layout:tia_core) |
| slow | ac.zt_dbohm | schematic | 56.3420 | 56.3372 | 0.0048 | difference -2 to 2 | inside |
| slow | ac.bw_ghz | schematic | 5.0750 | 5.2234 | 0.9716 | ratio 0.75 to 1.33 | inside |
| slow | ac.peaking_db | schematic | 0.3536 | 0.0916 | 0.2620 | difference -1 to 1 | inside |
| slow | noise.in_pa_rthz | schematic | 9.0073 | 9.1608 | 0.9832 | ratio 0.75 to 1.33 | inside |
| slow | op.idd_ma | schematic | 1.8825 | 1.8884 | 0.9969 | ratio 0.85 to 1.18 | inside |
| slow | op.vout_v | schematic | 0.6036 | 0.6037 | -0.0001 | difference -0.05 to 0.05 | inside |
| slow | bandgap.vb_v | schematic | 0.2614 | 0.2606 | 0.0008 | difference -0.02 to 0.02 | inside |
| slow | bandgap.iref_ua | schematic | 131.8800 | 133.1580 | 0.9904 | ratio 0.85 to 1.18 | inside |
| slow | tia_core.wiring_fF | layout |  |  |  | ratio 0.67 to 1.5 | open: the tiler writes no wiring estimate of tia_core and tia_core has no layout yet (morgm:layout:tia_core) |
| fast | ac.zt_dbohm | schematic | 55.1160 | 55.1313 | -0.0153 | difference -2 to 2 | inside |
| fast | ac.bw_ghz | schematic | 6.7286 | 6.9556 | 0.9674 | ratio 0.75 to 1.33 | inside |
| fast | ac.peaking_db | schematic | 0.4988 | 0.2132 | 0.2856 | difference -1 to 1 | inside |
| fast | noise.in_pa_rthz | schematic | 7.9972 | 8.0943 | 0.9880 | ratio 0.75 to 1.33 | inside |
| fast | op.idd_ma | schematic | 2.6118 | 2.6135 | 0.9994 | ratio 0.85 to 1.18 | inside |
| fast | op.vout_v | schematic | 0.5817 | 0.5819 | -0.0002 | difference -0.05 to 0.05 | inside |
| fast | bandgap.vb_v | schematic | 0.2598 | 0.2587 | 0.0010 | difference -0.02 to 0.02 | inside |
| fast | bandgap.iref_ua | schematic | 173.3800 | 172.2750 | 1.0064 | ratio 0.85 to 1.18 | inside |
| fast | tia_core.wiring_fF | layout |  |  |  | ratio 0.67 to 1.5 | open: the tiler writes no wiring estimate of tia_core and tia_core has no layout yet (morgm:layout:tia_core) |

Every figure lies inside its band. The bandwidth is predicted 3% low at each corner and the peaking 0.26 to 0.29 dB high, as in the core's own comparison (doc/tia_core.md, section Prediction against the schematic), so the model errs on the safe side of both rows.
