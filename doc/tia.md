# TIA block

The block `tia` holds one `tia_core` and one `bandgap`. The bandgap drives the gate of M3 through vb and sinks Iref from the tail mirror's node nb, which is the core's port iref. `morgm netlist` writes netlist/tia.spice with the two instances and nothing else, so the core and the bandgap keep their own netlists (doc/tia_core.md, doc/bandgap.md). The block has no layout yet, and signoff holds its rows to the schematic.

## Ports

| port | direction | description |
|---|---|---|
| in | input | photodiode current |
| out | output | to the next stage, DC level VGS1 (0.588 V at tt) |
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

The pair's n-well is tied to `t` and the well of MR to `nd`. Neither sg13_lv_pmos nor Magic's extraction carries the junction of these wells to the substrate, so every testbench adds the kit's ddnwpsub on xdut.xcore.t and on xdut.xcore.nd. Its w and l are those of a rectangle with the well's area and perimeter, from the estimate in the design file (417.71 µm² and 87.58 µm for the pair, 113.89 µm² and 45.99 µm for MR). `morgm tile` reports the wells that it draws in build/layout/CELL.wells.json, and ``well_report_matches_klayout_on_the_same_gds`` in tests/wells.rs holds them to KLayout's merged NWell of the same GDS. The drawn tia_pair has 417.69 µm² and 87.58 µm.

The ac testbench prints the junction's capacitance at the operating point. In the signoff run of the CI section of the README, the pair's well presents 54.54 fF at slow with `t` at 0.891 V, against 54.0 fF from the kit's diode values in `device::nwell_junction` at the same bias, and MR's well 26.28 fF.

## Figures on the schematic

From the signoff run of the CI section of the README. Every binding row is met on the schematic at every corner.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| Zt (dBΩ) | 55.73 | 56.34 | 55.13 | ≥ 54 |
| bandwidth (GHz) | 5.949 | 5.223 | 6.956 | ≥ 5 |
| peaking (dB) | 0.106 | 0.092 | 0.213 | ≤ 1.5 |
| input noise (pA/√Hz) | 8.78 | 9.16 | 8.09 | ≤ 15 |
| supply current (mA) | 2.208 | 1.888 | 2.614 | ≤ 4 |
| output level (V) | 0.5885 | 0.6037 | 0.5819 | |
| least headroom (mV) | −23.0 (MR) | 70.8 (M4) | −101.9 (MR) | ≥ 50 |

Over the 40 mismatch samples at tt the output level lies between −3.2 mV and +3.3 mV of its design value of 0.5882 V, against ±100 mV. The stretch row transimpedance_1k is missed at every corner (55.13 dBΩ at fast against 60).

The headroom row is missed by MR alone, the replica of M3 that holds the drain of MREF at the drain voltage of M4. It runs in triode at tt and fast, as sizing predicts (morgm:sizing:headroom_mr in signoff/pending), and the tail current still follows Iref there. The other devices keep at least 57 mV at every corner.

| device | tt | slow | fast | 2·ID/gm margin at slow, from sizing |
|---|---|---|---|---|
| M1 | 116.4 | 135.4 | 106.3 | 140.6 |
| M2 | 657.2 | 695.3 | 641.5 | 713.0 |
| M3 | 59.7 | 75.7 | 57.0 | 73.3 |
| M4 | 179.9 | 70.8 | 281.5 | 88.6 |
| MREF | 169.6 | 79.2 | 241.5 | 97.6 |
| MR | −23.0 | 97.6 | −101.9 | 98.3 |
| ML | 1016.6 | 959.4 | 1079.6 | 952.2 |

The last column is the margin that sizing computes from the gm/ID tables, VDS − 2·ID/gm. The two definitions of the saturation voltage differ by up to 18 mV, but they agree in sign and size at every device, which would expose a swapped VDS and vdss or a factor of 2.

## Faults

| fault | how it is planted | caught by |
|---|---|---|
| rd2_from_iss | tests/faults/rd2_from_iss.patch takes the pair load as VGS1/ISS in the relation that sizing uses | `make pass1` fails with "no grid point meets the rules" |
| rd2_halved | tests/faults/halve_resistor.py RD2 doubles the width of every RD2 segment in the built netlist | spec:bandwidth (0.32 GHz at slow) |
| rf_halved | tests/faults/halve_resistor.py RF doubles the width of every RF segment in the built netlist | spec:transimpedance (48.49 dBΩ at fast) |

With RD2 at half its value, M3 takes the whole tail current and M2 turns off, so `t` rises by the extra VSG of M3 and M4 loses its headroom. At the pass-1 grid point M4 keeps 30.9 mV at slow against 50 mV. Sizing refuses every grid point under the patch, so the fault never reaches a netlist, and the catch is the build's own refusal. rd2_halved plants the same error after sizing, where the output level cannot show it (RF carries no DC and pins `out` at VGS1), and the bandwidth row fails at every corner (3.93, 0.32 and 2.09 GHz at tt, slow and fast).
