# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file that verify reads is pass 2's, build/design/tia.toml. It carries two predictions at each corner. `prediction` includes the drawn wiring that pass 2 read from the tiler's estimate, scaled to its units, with the extracted form's tables, and is held to the core bench on the extracted tia_core (figures core.*). `schematic` is the same sizes with the schematic form's tables and no wiring, as the schematic testbenches of the block have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The block's supply current is the core's prediction plus the bandgap's own current, the core bench's is the core's alone, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

The figures of the block are measured on the schematic, because the block has no layout yet; the core's are measured on its extraction. The wiring figure of tia_core is judged once, on the layout: the sum of the tiler's estimate over every net (build/layout/tia_core.parasitics.json) against signoff's tia_core.wiring_fF, 858.10 against 835.14 fF, a ratio of 1.028, in the run of `make test` on the commit that the CI section of the README names (doc/tia_core.md, section Parasitic estimate).

Our aim is ±5% on bandwidth and noise, ±0.5 dB on Zt and peaking and ±10 mV on the output level, inside the locked bands. On the extracted core, pass 2's prediction is outside that aim on bandwidth at every corner (8 to 11% high) and on noise at every corner (9% low); both come from the wiring resistance, which the model leaves out (doc/tia_core.md, section Core layout). Zt is within 0.24 dB, the peaking within 0.09 dB and the supply current within 3%. Every figure lies inside its locked band.

## Pass 2, the schematic of the block and the extracted core

Printed by `morgm verify` after the signoff run of the CI section of the README. The first line is the wiring of tia_core's layout, the core.* lines are measured on the extracted core, and the rest on the schematic of the block.

| corner | figure | form | predicted | measured | ratio or difference | band | status |
|---|---|---|---|---|---|---|---|
| layout | tia_core.wiring_fF | estimate | 858.0952 | 835.1376 | 1.0275 | ratio 0.67 to 1.5 | inside |
| tt | ac.zt_dbohm | schematic | 55.4070 | 55.4153 | -0.0083 | difference -2 to 2 | inside |
| tt | ac.bw_ghz | schematic | 5.6269 | 5.7868 | 0.9724 | ratio 0.75 to 1.33 | inside |
| tt | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| tt | noise.in_pa_rthz | schematic | 8.9062 | 9.0721 | 0.9817 | ratio 0.75 to 1.33 | inside |
| tt | op.idd_ma | schematic | 2.3318 | 2.3366 | 0.9979 | ratio 0.85 to 1.18 | inside |
| tt | op.vout_v | schematic | 0.5802 | 0.5804 | -0.0002 | difference -0.05 to 0.05 | inside |
| tt | bandgap.vb_v | schematic | 0.2500 | 0.2492 | 0.0008 | difference -0.02 to 0.02 | inside |
| tt | bandgap.iref_ua | schematic | 159.9600 | 160.2200 | 0.9984 | ratio 0.85 to 1.18 | inside |
| tt | core.zt_dbohm | extracted | 55.4080 | 55.6163 | -0.2083 | difference -2 to 2 | inside |
| tt | core.bw_ghz | extracted | 4.8233 | 4.4248 | 1.0901 | ratio 0.75 to 1.33 | inside |
| tt | core.peaking_db | extracted | 0.8210 | 0.9138 | -0.0929 | difference -1 to 1 | inside |
| tt | core.in_pa_rthz | extracted | 8.7202 | 9.6071 | 0.9077 | ratio 0.75 to 1.33 | inside |
| tt | core.idd_ma | extracted | 2.2209 | 2.1779 | 1.0198 | ratio 0.85 to 1.18 | inside |
| slow | ac.zt_dbohm | schematic | 56.0320 | 56.0234 | 0.0086 | difference -2 to 2 | inside |
| slow | ac.bw_ghz | schematic | 4.9605 | 5.0825 | 0.9760 | ratio 0.75 to 1.33 | inside |
| slow | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| slow | noise.in_pa_rthz | schematic | 9.2888 | 9.4709 | 0.9808 | ratio 0.75 to 1.33 | inside |
| slow | op.idd_ma | schematic | 1.9907 | 1.9971 | 0.9968 | ratio 0.85 to 1.18 | inside |
| slow | op.vout_v | schematic | 0.5956 | 0.5958 | -0.0002 | difference -0.05 to 0.05 | inside |
| slow | bandgap.vb_v | schematic | 0.2514 | 0.2506 | 0.0008 | difference -0.02 to 0.02 | inside |
| slow | bandgap.iref_ua | schematic | 140.5600 | 142.1140 | 0.9891 | ratio 0.85 to 1.18 | inside |
| slow | core.zt_dbohm | extracted | 56.0330 | 56.2002 | -0.1672 | difference -2 to 2 | inside |
| slow | core.bw_ghz | extracted | 4.2065 | 3.8976 | 1.0793 | ratio 0.75 to 1.33 | inside |
| slow | core.peaking_db | extracted | 0.8593 | 0.8587 | 0.0006 | difference -1 to 1 | inside |
| slow | core.in_pa_rthz | extracted | 9.1297 | 10.0651 | 0.9071 | ratio 0.75 to 1.33 | inside |
| slow | core.idd_ma | extracted | 1.8906 | 1.8598 | 1.0166 | ratio 0.85 to 1.18 | inside |
| fast | ac.zt_dbohm | schematic | 54.8030 | 54.8284 | -0.0254 | difference -2 to 2 | inside |
| fast | ac.bw_ghz | schematic | 6.5574 | 6.7617 | 0.9698 | ratio 0.75 to 1.33 | inside |
| fast | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| fast | noise.in_pa_rthz | schematic | 8.2126 | 8.3412 | 0.9846 | ratio 0.75 to 1.33 | inside |
| fast | op.idd_ma | schematic | 2.7661 | 2.7679 | 0.9993 | ratio 0.85 to 1.18 | inside |
| fast | op.vout_v | schematic | 0.5737 | 0.5738 | -0.0002 | difference -0.05 to 0.05 | inside |
| fast | bandgap.vb_v | schematic | 0.2499 | 0.2489 | 0.0010 | difference -0.02 to 0.02 | inside |
| fast | bandgap.iref_ua | schematic | 184.9700 | 183.9900 | 1.0053 | ratio 0.85 to 1.18 | inside |
| fast | core.zt_dbohm | extracted | 54.8050 | 55.0435 | -0.2385 | difference -2 to 2 | inside |
| fast | core.bw_ghz | extracted | 5.6952 | 5.1433 | 1.1073 | ratio 0.75 to 1.33 | inside |
| fast | core.peaking_db | extracted | 0.9246 | 1.0132 | -0.0885 | difference -1 to 1 | inside |
| fast | core.in_pa_rthz | extracted | 8.0061 | 8.7567 | 0.9143 | ratio 0.75 to 1.33 | inside |
| fast | core.idd_ma | extracted | 2.6415 | 2.5729 | 1.0267 | ratio 0.85 to 1.18 | inside |

Every figure lies inside its band. On the schematic of the block the bandwidth is predicted 2.4 to 3.0% low and the peaking, 0 at every corner, exactly, so there the model errs on the safe side. On the extracted core it errs on the other side of the bandwidth row, because it has no wiring resistance: 8 to 11% high, and 0.09 dB low to 0.01 dB high on peaking.
