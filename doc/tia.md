# TIA block

The block `tia` holds one `tia_core` and one `bandgap`. The bandgap drives the gate of M3 through vb and sinks Iref from the tail mirror's node nb, which is the core's port iref. `morgm netlist` writes netlist/tia.spice with the two instances and nothing else, so the core and the bandgap keep their own netlists (doc/tia_core.md, doc/bandgap.md). The block has no layout yet, and signoff holds its rows to the schematic.

## Ports

| port | direction | description |
|---|---|---|
| in | input | photodiode current |
| out | output | to the next stage, DC level VGS1 (design value 0.5486 V at tt) |
| vdd | supply | 1.14 V to 1.26 V |
| vss | ground | substrate and ground |

## Testbenches

Every testbench drives `in` from an ideal current source with 50 fF to vss, the photodiode and pad of The Design of a Transimpedance Amplifier, and feeds the block from {vdd}. signoff runs each one at tt, slow and fast, and op also over 40 fixed-seed mismatch samples at tt. The post step `morgm bench NAME` reads the run folder and prints the figures that the deck does not print itself.

| testbench | analysis | figures |
|---|---|---|
| benches/ac.sp | .op, then .ac from 1 MHz to 100 GHz at 50 points a decade | zt_dbohm at 1 MHz, bw_ghz at the first −3 dB crossing, peaking_db over the 1 MHz value (0 without a peak), and pair_well_ff, replica_well_ff, t_v and nd_v at the operating point |
| benches/noise.sp | the same .ac, then .noise from 100 MHz to 100 GHz | in_pa_rthz, the output noise integrated over the noise run and divided by Zt² and π/2 times the bandwidth of the ac run, and onoise_uv |
| benches/op.sp | .op | idd_ma from vdd, the bandgap included, vout_v, vout_offset_mv against vout_design, headroom_mv and headroom_DEVICE_mv |

The bandwidth is interpolated in dB against log f between the two points around −3 dB. The design value of the output level (vout_design) and the sizes of the wells come from build/benches/design.inc, which `morgm netlist` writes and signoff includes in every run through `[spice] include`.

The headroom of a device is VDS less vdss, the saturation voltage that PSP reports, in its first unit. The units of a device share every terminal in the schematic. The op testbench covers M1, M2, M3, M4, MREF, MR and ML. CVB and CNB have drain and source on one net and are left out.

Note that op.sp reads each device by its schematic name (@n.xdut.xcore.xm1_1.nsg13_lv_nmos), so it needs a change before it can run on an extracted netlist, where signoff renumbers the devices.

## Well junctions

The pair's n-well is tied to `t` and the well of MR to `nd`. Neither sg13_lv_pmos nor Magic's extraction carries the junction of these wells to the substrate, so every testbench adds the kit's ddnwpsub on xdut.xcore.t and on xdut.xcore.nd. Its w and l are those of a rectangle with the well's area and perimeter, from the wells that the tiler draws, as the design file carries them and build/benches/design.inc passes them on. At pass 2's pair unit of 10 µm the pair's well is 327.89 µm² with 76.08 µm of perimeter (13.2 × 24.84 µm) and MR's is 64.65 µm² with 32.68 µm (6.72 × 9.62 µm). `morgm tile` reports the wells that it draws in build/layout/CELL.wells.json, and ``well_report_matches_klayout_on_the_same_gds`` in tests/wells.rs holds them to KLayout's merged NWell of the same GDS.

The ac testbench prints the junction's capacitance at the operating point. In the signoff run of the CI section of the README, the pair's well presents 46.76 fF at slow with `t` at 0.866 V, and MR's well 19.33 fF.

## Figures on the schematic

From the signoff run of the CI section of the README. Every binding row is met on the schematic at every corner.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| Zt (dBΩ) | 54.73 | 55.29 | 54.23 | ≥ 54 |
| bandwidth (GHz) | 5.718 | 5.082 | 6.590 | ≥ 5 |
| peaking (dB) | 0 | 0.15 | 0 | ≤ 1.5 |
| input noise (pA/√Hz) | 9.23 | 9.66 | 8.43 | ≤ 15 |
| supply current (mA) | 1.708 | 1.465 | 2.013 | ≤ 4 |
| output level (V) | 0.5482 | 0.5644 | 0.5410 | |
| least headroom (mV) | −24.4 (MR) | 76.2 (M3) | −106.6 (MR) | ≥ 50 |

Over the 40 mismatch samples at tt the output level lies between −4.8 mV and +2.4 mV of its design value of 0.5486 V, against ±100 mV. The stretch row transimpedance_1k is missed at every corner (54.23 dBΩ at fast against 60). The block's schematic holds pass 2's core, so its bandwidth at slow is the schematic's 5.08 GHz, where the extracted core reaches 4.06 GHz (doc/tia_core.md, section The extracted core).

The headroom row is missed by MR alone, the replica of M3 that holds the drain of MREF at the drain voltage of M4. It runs in triode at tt and fast, as sizing predicts (morgm:sizing:headroom_mr in signoff/pending), and the tail current still follows Iref there. The other devices keep at least 57.8 mV at every corner (M3 at fast).

| device | tt | slow | fast | pass 2's prediction at slow |
|---|---|---|---|---|
| M1 | 82.5 | 100.6 | 75.8 | 94.7 |
| M2 | 618.1 | 657.9 | 600.9 | 659.2 |
| M3 | 60.7 | 76.2 | 57.8 | 68.3 |
| M4 | 187.3 | 77.6 | 290.2 | 70.7 |
| MREF | 175.7 | 86.3 | 247.5 | 83.7 |
| MR | −24.4 | 97.7 | −106.6 | 97.3 |
| ML | 1035.0 | 975.7 | 1101.6 | 975.9 |

The last column is VDS − vdss in pass 2's design file, solved from the extracted form's tables with the drops of the rails and the wiring (doc/tia_core.md, section Operating point), where the testbench runs the schematic without wiring. The two agree within 8 mV at every device, which would expose a swapped VDS and vdss or a factor of 2. Sizing holds VDS − vdss to the row's 50 mV, without 10 mV of guard (morgm:sizing:headroom_guard in signoff/pending).

## Faults

| fault | how it is planted | caught by |
|---|---|---|
| rd2_from_iss | tests/faults/rd2_from_iss.patch takes the pair load as VGS1/ISS in the relation that sizing uses | `make` fails at pass 1 with "no grid point meets the rules"; the patch acts on pass 2 as well |
| rd2_halved | tests/faults/halve_resistor.py RD2 doubles the width of every RD2 segment in the built netlist | spec:bandwidth (0.31 GHz at slow) |
| rf_halved | tests/faults/halve_resistor.py RF doubles the width of every RF segment in the built netlist | spec:transimpedance (47.29 dBΩ at fast) |

With RD2 at half its value, M3 takes the whole tail current and M2 turns off, so `t` rises by the extra VSG of M3 and M4 loses its headroom. Sizing refuses every grid point under the patch, so the fault never reaches a netlist, and the catch is the build's own refusal. rd2_halved plants the same error after sizing, where the output level cannot show it (RF carries no DC and pins `out` at VGS1), and the bandwidth row fails at slow and fast (0.31 and 2.87 GHz). At tt the bandwidth stays at 5.14 GHz, but the transimpedance falls to 47.55 dBΩ. The figures of both patched netlists come from the faults check of the signoff run of the CI section of the README.
