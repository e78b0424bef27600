# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file that verify reads is pass 2's, build/design/tia.toml. It carries two predictions at each corner. `prediction` includes the drawn wiring that pass 2 read from the tiler's estimate, scaled to its units, with the extracted form's tables, and is held to the core bench on the extracted tia_core (figures core.*). `schematic` is the same sizes with the schematic form's tables and no wiring, as the schematic testbenches of the block have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The block's supply current is the core's prediction plus the bandgap's own current, the core bench's is the core's alone, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

The figures of the block are measured on the schematic, because the block has no layout yet; the core's are measured on its extraction. The wiring figure of tia_core is judged once, on the layout: the sum of the tiler's estimate over every net (build/layout/tia_core.parasitics.json) against signoff's tia_core.wiring_fF, 854.81 against 831.76 fF, a ratio of 1.028, in the run of `make test` on the commit that the CI section of the README names (doc/tia_core.md, section Parasitic estimate).

Our aim is ±5% on bandwidth and noise, ±0.5 dB on Zt and peaking and ±10 mV on the output level, inside the locked bands. On the extracted core, pass 2's prediction is outside that aim on bandwidth at every corner (8 to 12% high), on noise at every corner (14 to 15% low) and on peaking at every corner (0.58 to 0.70 dB low); all three come from the wiring resistance, which the model leaves out (doc/tia_core.md, section Core layout). Every such figure lies inside its locked band.

## Pass 2, the schematic of the block and the extracted core

Printed by `morgm verify` after the signoff run of the CI section of the README. The first line is the wiring of tia_core's layout, the core.* lines are measured on the extracted core, and the rest on the schematic of the block.

| corner | figure | form | predicted | measured | ratio or difference | band | status |
|---|---|---|---|---|---|---|---|
| layout | tia_core.wiring_fF | estimate | 854.8093 | 831.7596 | 1.0277 | ratio 0.67 to 1.5 | inside |
| tt | ac.zt_dbohm | schematic | 55.4070 | 55.4153 | -0.0083 | difference -2 to 2 | inside |
| tt | ac.bw_ghz | schematic | 5.6269 | 5.7868 | 0.9724 | ratio 0.75 to 1.33 | inside |
| tt | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| tt | noise.in_pa_rthz | schematic | 8.9062 | 9.0721 | 0.9817 | ratio 0.75 to 1.33 | inside |
| tt | op.idd_ma | schematic | 2.3318 | 2.3366 | 0.9979 | ratio 0.85 to 1.18 | inside |
| tt | op.vout_v | schematic | 0.5802 | 0.5804 | -0.0002 | difference -0.05 to 0.05 | inside |
| tt | bandgap.vb_v | schematic | 0.2500 | 0.2492 | 0.0008 | difference -0.02 to 0.02 | inside |
| tt | bandgap.iref_ua | schematic | 159.9600 | 160.2200 | 0.9984 | ratio 0.85 to 1.18 | inside |
| tt | core.zt_dbohm | extracted | 55.4080 | 55.6942 | -0.2862 | difference -2 to 2 | inside |
| tt | core.bw_ghz | extracted | 4.8495 | 4.4104 | 1.0996 | ratio 0.75 to 1.33 | inside |
| tt | core.peaking_db | extracted | 0.8114 | 1.4775 | -0.6661 | difference -1 to 1 | inside |
| tt | core.in_pa_rthz | extracted | 8.6948 | 10.1851 | 0.8537 | ratio 0.75 to 1.33 | inside |
| tt | core.idd_ma | extracted | 2.2209 | 2.1904 | 1.0139 | ratio 0.85 to 1.18 | inside |
| slow | ac.zt_dbohm | schematic | 56.0320 | 56.0234 | 0.0086 | difference -2 to 2 | inside |
| slow | ac.bw_ghz | schematic | 4.9605 | 5.0825 | 0.9760 | ratio 0.75 to 1.33 | inside |
| slow | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| slow | noise.in_pa_rthz | schematic | 9.2888 | 9.4709 | 0.9808 | ratio 0.75 to 1.33 | inside |
| slow | op.idd_ma | schematic | 1.9907 | 1.9971 | 0.9968 | ratio 0.85 to 1.18 | inside |
| slow | op.vout_v | schematic | 0.5956 | 0.5958 | -0.0002 | difference -0.05 to 0.05 | inside |
| slow | bandgap.vb_v | schematic | 0.2514 | 0.2506 | 0.0008 | difference -0.02 to 0.02 | inside |
| slow | bandgap.iref_ua | schematic | 140.5600 | 142.1140 | 0.9891 | ratio 0.85 to 1.18 | inside |
| slow | core.zt_dbohm | extracted | 56.0330 | 56.2917 | -0.2587 | difference -2 to 2 | inside |
| slow | core.bw_ghz | extracted | 4.2297 | 3.9015 | 1.0841 | ratio 0.75 to 1.33 | inside |
| slow | core.peaking_db | extracted | 0.8395 | 1.4159 | -0.5764 | difference -1 to 1 | inside |
| slow | core.in_pa_rthz | extracted | 9.1035 | 10.6709 | 0.8531 | ratio 0.75 to 1.33 | inside |
| slow | core.idd_ma | extracted | 1.8906 | 1.8701 | 1.0109 | ratio 0.85 to 1.18 | inside |
| fast | ac.zt_dbohm | schematic | 54.8030 | 54.8284 | -0.0254 | difference -2 to 2 | inside |
| fast | ac.bw_ghz | schematic | 6.5574 | 6.7617 | 0.9698 | ratio 0.75 to 1.33 | inside |
| fast | ac.peaking_db | schematic | 0.0000 | 0.0000 | 0.0000 | difference -1 to 1 | inside |
| fast | noise.in_pa_rthz | schematic | 8.2126 | 8.3412 | 0.9846 | ratio 0.75 to 1.33 | inside |
| fast | op.idd_ma | schematic | 2.7661 | 2.7679 | 0.9993 | ratio 0.85 to 1.18 | inside |
| fast | op.vout_v | schematic | 0.5737 | 0.5738 | -0.0002 | difference -0.05 to 0.05 | inside |
| fast | bandgap.vb_v | schematic | 0.2499 | 0.2489 | 0.0010 | difference -0.02 to 0.02 | inside |
| fast | bandgap.iref_ua | schematic | 184.9700 | 183.9900 | 1.0053 | ratio 0.85 to 1.18 | inside |
| fast | core.zt_dbohm | extracted | 54.8050 | 55.1162 | -0.3112 | difference -2 to 2 | inside |
| fast | core.bw_ghz | extracted | 5.7271 | 5.1035 | 1.1222 | ratio 0.75 to 1.33 | inside |
| fast | core.peaking_db | extracted | 0.9129 | 1.6117 | -0.6988 | difference -1 to 1 | inside |
| fast | core.in_pa_rthz | extracted | 7.9812 | 9.2883 | 0.8593 | ratio 0.75 to 1.33 | inside |
| fast | core.idd_ma | extracted | 2.6415 | 2.5947 | 1.0180 | ratio 0.85 to 1.18 | inside |

Every figure lies inside its band. On the schematic of the block the bandwidth is predicted 2.4 to 3.0% low and the peaking, 0 at every corner, exactly, so there the model errs on the safe side. On the extracted core it errs on the other side of the bandwidth and peaking rows, because it has no wiring resistance: 8 to 12% high on bandwidth and 0.58 to 0.70 dB low on peaking.
