# Predictions

`morgm verify` holds each prediction of the design file to the figure that signoff measured at the same corner, within the bands of signoff/tia.agreement.toml. It runs in `make test` after `signoff run`, reads build/signoff/tia/report.json and the run folders beside it, and exits 1 on a figure outside its band or missing from the run, unless signoff/pending lists it as morgm:verify:FIGURE or morgm:verify:FIGURE:CORNER.

The design file that verify reads is pass 2's, build/design/tia.toml. It carries two predictions at each corner. `prediction` includes the drawn wiring that pass 2 read from the tiler's estimate, scaled to its units, with the extracted form's tables, and is held to the core bench on the extracted tia_core (figures core.*). `schematic` is the same sizes with the schematic form's tables and no wiring, as the schematic testbenches of the block have it. The report says which netlist each row was measured on (an item ROW/schematic), and verify takes the matching prediction. The block's supply current is the core's prediction plus the bandgap's own current, the core bench's is the core's alone, and Vb and Iref are the bandgap's predictions, measured by the bandgap testbench.

The figures of the block are measured on the schematic, because the block has no layout yet; the core's are measured on its extraction. The wiring figure of tia_core is judged once, on the layout: the sum of the tiler's estimate over every net (build/layout/tia_core.parasitics.json) against signoff's tia_core.wiring_fF, 879.64 against 855.03 fF, a ratio of 1.029, in the run of `make test` on the commit that the CI section of the README names (doc/tia_core.md, section Parasitic estimate).

Our aim is ±5% on bandwidth and noise, ±0.5 dB on Zt and peaking and ±10 mV on the output level, inside the locked bands. On the extracted core, pass 2's prediction is outside that aim on bandwidth at every corner (7 to 9% high) and on noise at every corner (7% low); both come from the wiring resistance, which the model leaves out (doc/tia_core.md, section Core layout). Zt is within 0.41 dB, the peaking within 0.27 dB and the supply current within 2%. Every figure lies inside its locked band.

## Pass 2, the schematic of the block and the extracted core

Printed by `morgm verify` after the signoff run of `make test` on the commit that the CI section of the README names. The first line is the wiring of tia_core's layout, the core.* lines are measured on the extracted core, and the rest on the schematic of the block.

| corner | figure | form | predicted | measured | ratio or difference | band | status |
|---|---|---|---|---|---|---|---|
| layout | tia_core.wiring_fF | estimate | 879.6416 | 855.0302 | 1.0288 | ratio 0.67 to 1.5 | inside |
| tt | ac.zt_dbohm | schematic | 55.1090 | 55.1294 | -0.0204 | difference -2 to 2 | inside |
| tt | ac.bw_ghz | schematic | 5.6976 | 5.8731 | 0.9701 | ratio 0.75 to 1.33 | inside |
| tt | ac.peaking_db | schematic | 0.0303 | 0.0000 | 0.0303 | difference -1 to 1 | inside |
| tt | noise.in_pa_rthz | schematic | 9.5437 | 9.7464 | 0.9792 | ratio 0.75 to 1.33 | inside |
| tt | op.idd_ma | schematic | 2.5541 | 2.5591 | 0.9980 | ratio 0.85 to 1.18 | inside |
| tt | op.vout_v | schematic | 0.5631 | 0.5633 | -0.0002 | difference -0.05 to 0.05 | inside |
| tt | bandgap.vb_v | schematic | 0.2300 | 0.2292 | 0.0008 | difference -0.02 to 0.02 | inside |
| tt | bandgap.iref_ua | schematic | 200.0300 | 200.3210 | 0.9985 | ratio 0.85 to 1.18 | inside |
| tt | core.zt_dbohm | extracted | 55.1110 | 55.4813 | -0.3703 | difference -2 to 2 | inside |
| tt | core.bw_ghz | extracted | 5.0721 | 4.6883 | 1.0819 | ratio 0.75 to 1.33 | inside |
| tt | core.peaking_db | extracted | 0.6673 | 0.7775 | -0.1102 | difference -1 to 1 | inside |
| tt | core.in_pa_rthz | extracted | 9.2466 | 9.9383 | 0.9304 | ratio 0.75 to 1.33 | inside |
| tt | core.idd_ma | extracted | 2.4366 | 2.4049 | 1.0132 | ratio 0.85 to 1.18 | inside |
| slow | ac.zt_dbohm | schematic | 55.7390 | 55.7441 | -0.0051 | difference -2 to 2 | inside |
| slow | ac.bw_ghz | schematic | 5.0182 | 5.1591 | 0.9727 | ratio 0.75 to 1.33 | inside |
| slow | ac.peaking_db | schematic | 0.0683 | 0.0000 | 0.0683 | difference -1 to 1 | inside |
| slow | noise.in_pa_rthz | schematic | 9.9424 | 10.1623 | 0.9784 | ratio 0.75 to 1.33 | inside |
| slow | op.idd_ma | schematic | 2.1879 | 2.1947 | 0.9969 | ratio 0.85 to 1.18 | inside |
| slow | op.vout_v | schematic | 0.5789 | 0.5790 | -0.0001 | difference -0.05 to 0.05 | inside |
| slow | bandgap.vb_v | schematic | 0.2312 | 0.2304 | 0.0008 | difference -0.02 to 0.02 | inside |
| slow | bandgap.iref_ua | schematic | 175.8700 | 177.7680 | 0.9893 | ratio 0.85 to 1.18 | inside |
| slow | core.zt_dbohm | extracted | 55.7410 | 56.0659 | -0.3249 | difference -2 to 2 | inside |
| slow | core.bw_ghz | extracted | 4.4198 | 4.1160 | 1.0738 | ratio 0.75 to 1.33 | inside |
| slow | core.peaking_db | extracted | 0.7021 | 0.6934 | 0.0087 | difference -1 to 1 | inside |
| slow | core.in_pa_rthz | extracted | 9.6659 | 10.4057 | 0.9289 | ratio 0.75 to 1.33 | inside |
| slow | core.idd_ma | extracted | 2.0817 | 2.0551 | 1.0130 | ratio 0.85 to 1.18 | inside |
| fast | ac.zt_dbohm | schematic | 54.5110 | 54.5434 | -0.0324 | difference -2 to 2 | inside |
| fast | ac.bw_ghz | schematic | 6.6136 | 6.8475 | 0.9658 | ratio 0.75 to 1.33 | inside |
| fast | ac.peaking_db | schematic | 0.0510 | 0.0000 | 0.0510 | difference -1 to 1 | inside |
| fast | noise.in_pa_rthz | schematic | 8.7797 | 8.9720 | 0.9786 | ratio 0.75 to 1.33 | inside |
| fast | op.idd_ma | schematic | 3.0291 | 3.0285 | 1.0002 | ratio 0.85 to 1.18 | inside |
| fast | op.vout_v | schematic | 0.5564 | 0.5565 | -0.0001 | difference -0.05 to 0.05 | inside |
| fast | bandgap.vb_v | schematic | 0.2299 | 0.2289 | 0.0011 | difference -0.02 to 0.02 | inside |
| fast | bandgap.iref_ua | schematic | 231.0900 | 229.8860 | 1.0052 | ratio 0.85 to 1.18 | inside |
| fast | core.zt_dbohm | extracted | 54.5130 | 54.9178 | -0.4048 | difference -2 to 2 | inside |
| fast | core.bw_ghz | extracted | 5.9779 | 5.4719 | 1.0925 | ratio 0.75 to 1.33 | inside |
| fast | core.peaking_db | extracted | 0.7126 | 0.9790 | -0.2664 | difference -1 to 1 | inside |
| fast | core.in_pa_rthz | extracted | 8.4739 | 9.0841 | 0.9328 | ratio 0.75 to 1.33 | inside |
| fast | core.idd_ma | extracted | 2.8971 | 2.8500 | 1.0165 | ratio 0.85 to 1.18 | inside |

Every figure lies inside its band. On the schematic of the block the bandwidth is predicted 2.7 to 3.4% low and the peaking 0.03 to 0.07 dB high where the bench finds none, so there the model errs on the safe side. On the extracted core it errs on the other side of the bandwidth row, because it has no wiring resistance: 7 to 9% high, and 0.27 dB low to 0.01 dB high on peaking.
