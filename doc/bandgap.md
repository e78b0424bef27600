# Bandgap

The reference is the current-mode bandgap of Banba et al. (A CMOS Bandgap Reference Circuit with Sub-1-V Operation, IEEE Journal of Solid-State Circuits, 1999). A PMOS mirror feeds equal currents into node `a`, node `b` and the output branch. Node `a` holds Q1, two npn13G2 units as a diode, node `b` holds R1 in series with Q2, sixteen units, so the ratio is still eight, and R2A and R2B tie `a` and `b` to vss. The amplifier holds `a` and `b` equal, so each branch carries ΔVBE/R1 + VBE/R2. The output branch drives R3 to give Vb. A fourth leg feeds the NMOS diode MN1, and MN2 sinks Iref from the TIA's node nb. Iref is set by the same branch current, so it follows 1/R of rppd.

Q1 and Q2 were one and eight units until the kit's 10% area mismatch of each npn13G2 instance spread Iref by 2.6% (one sigma over 10 samples at slow) and took one sample out of the startup row's 5% band of Iref (src/bandgap.rs, above Q1_UNITS). With two and sixteen units, `signoff sim signoff/tia.toml startup --corner slow --samples 10 --schematic` on the earlier sizing of 1f096a3 (Iref 200 µA at tt) ended Iref between 172.0 and 182.4 µA, one sigma 2.98 µA (1.7%), every sample within 3.7% of that design's value at slow. This spread has not been measured again on the design built, whose startup row holds Iref within 5% in every sample (section Start-up). Q1 and Q2 are therefore no longer the 3 × 3 array of the layout plan, Q1 in the middle of the eight units of Q2: sixteen units and two need another pattern, which the bandgap's layout must choose.

`morgm size` sizes the bandgap after the TIA core in the same run, from the TIA's vb, Iref and node nb, and writes it into the `[bandgap]` section of the design file of each pass. `morgm netlist` writes netlist/bandgap.spice from pass 2's, design/design.toml. Pass 2 chose Vb 0.21 V and Iref 120 µA at tt, against pass 1's 0.24 V and 160 µA, so the two passes size different bandgaps. Every figure below comes from design/design.toml in this commit unless a run is named.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.14 V to 1.26 V |
| vss | ground | substrate and ground |
| vb | output | reference voltage for the gate of M3, 0.21 V |
| iref | input | current sunk from the TIA's node nb, 120 µA at tt |

## Sizes

| device | units | unit | role |
|---|---|---|---|
| MP1, MP2, MP3 | 2 each | sg13_lv_pmos w 12 µm, L 2 µm | mirror legs to a, b and vb |
| MP4 | 8 | as MP1 | leg to the Iref sink, four branch currents |
| Q1 | 2 | npn13G2, emitter 0.07 × 0.9 µm | diode at a |
| Q2 | 16 | as Q1 | diode behind R1 |
| R1 | 2 segments | rppd w 0.5 µm, l 10.7 µm | 11.14 kΩ, PTAT |
| R2A, R2B | 8 segments each | rppd w 0.5 µm, l 18.28 µm | 75.38 kΩ each, CTAT |
| R3 | 2 segments | rppd w 0.5 µm, l 14.08 µm | 14.58 kΩ, output |
| MA, MB | 1 each | sg13_lv_nmos w 16 µm, 4 fingers, L 2 µm | amplifier input pair |
| ML1, ML2 | 1 each | as a mirror unit | amplifier load |
| MT | 1 | sg13_lv_nmos w 4 µm, L 2 µm | amplifier tail, on the sink's gate |
| CC | 1 | cap_cmim 20 × 20 µm | compensation, mirror gate to vdd |
| MN1 | 4 | as MT | Iref sink diode |
| MN2 | 8 | as MT | Iref sink output |

Resistor values are at tt and include the kit's head resistance. Each branch carries 14.09 µA at tt, so no rppd comes near 0.3 mA per µm. The mirror, the amplifier and the sink use L of 2 µm, which the gm/ID tables now cover. At L of 1 µm the lv NMOS showed a gds/ID of about 0.3 V⁻¹ in the sink, and Iref moved by 3 to 4% with the TIA's node nb.

## Sizing

One ngspice run a corner (tests/cases/bandgap/vbe_CORNER.sp, run by `morgm size` under build/runs) sweeps the two units of Q1 and the sixteen of Q2 from −40 °C to 75 °C, each group at a PTAT current of 5 µA at 27 °C, and the start-up replica at its own bias. The VBE of Q1 at other currents follows the diode law from this curve. The PTAT voltage is taken from the same run as VBE(Q1) − VBE(Q2), which carries the devices' ideality. With k/q·ln 8 in its place the predicted Iref read low at slow.

| figure at tt, 27 °C | value |
|---|---|
| Q1 current, both units | 4.945 µA |
| VBE | 0.6894 V |
| VBE slope, −40 °C to 75 °C | −1.226 mV/K |
| ΔVBE | 55.10 mV |
| ΔVBE slope | 192.2 µV/K |
| R2/R1 | 6.765 |

R2/R1 is chosen so that Vb is equal at −40 °C and 75 °C. The plain zero-TC ratio, −(dVBE/dT)/(dΔVBE/dT), is 6.38. The sizing raises it because the drain of MP1 follows VBE while MP3 sits at vdd − Vb, and the mirror's ratio (1.022 at tt) then falls with temperature. Without that term Vb falls over the range. R1 then follows from the branch current, R1 = (ΔVBE + VBE/(R2/R1))/I, and R3 = Vb/(I·1.022). The branch current is Iref/8 corrected for the sink's drain voltages, whose ratio is 1.064 at tt. A few iterations hold Iref and Vb at tt to their targets within 10 ppm.

Rules, each refused by name at every corner and at slow_cold:
- headroom: VDS − 2·ID/gm ≥ 50 mV for MP1, MP3, MP4, MN2, MA and MT. The least is MA with 81.9 mV at slow_cold, where VBE is largest and the mirror's VSG is highest.
- rppd_current: 0.3 mA per µm.
- startup_window: both margins below at least zero.

Every rule is met.

## Start-up

A stuck core has Q1 and Q2 nearly off, with both branches carried by R2A and R2B. Node a can then rest wherever the extra current of Q2 (seven times that of Q1 at equal VBE) through R2 balances the amplifier's offset and the mismatch of MP1 against MP2. The start-up must pull while node a is there, and must be off where the running core sits. Node a stuck at the fast corner at −40 °C (0.666 V) is above node a of the running core at the slow corner at 75 °C (0.636 V), so no fixed threshold, MOS or otherwise, can serve.

The start-up therefore compares node a with the VBE of its own diode-connected npn13G2, QS, fed with about 0.5 µA by MS0 (sg13_lv_pmos w 0.3 µm, L 20 µm, gate on vss). A PMOS-loaded NMOS pair (MS1, MS2) with its tail from MS5, MS4 and MS3 drives node p high once node a is above the replica. The inverter MSIP and MSIN then holds the pull-down MSP off with its gate at vss, so it leaks nothing into the mirror gate. While node a is below the replica, MSP pulls the mirror gate low.

The margins come from the sizing, over every temperature of the VBE runs. Offsets are taken at three sigma from the kit's Pelgrom coefficients (sg13g2_moslv_mismatch.lib: 3.9 mV·µm for the lv NMOS threshold, 2.2 mV·µm for the lv PMOS threshold, 0.33%·µm for the PMOS current factor).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| replica VBE at the corner's temperature (V) | 0.6469 | 0.5735 | 0.7446 | 0.7459 |
| stuck node a at −40 °C (V) | 0.6669 | 0.6700 | 0.6663 | 0.6746 |
| running node a at −40 °C (V) | 0.7701 | 0.7744 | 0.7675 | 0.7744 |
| offset that holds the core low, 3σ (mV) | 11.8 | 11.1 | 13.0 | 13.9 |
| pull margin, least, at −40 °C (mV) | 67.6 | 65.4 | 67.8 | 60.8 |
| off margin, least, at −40 °C (mV) | 14.5 | 17.9 | 12.2 | 17.9 |

One sigma is 3.53 mV for the comparator, 0.98 mV for the amplifier and 0.46 to 0.59% for MP2 against MP1. Both margins are least at −40 °C, where VT and the replica's spacing below the running VBE are smallest. The margins already have three sigma of comparator offset taken off.

The startup bench starts from the low state at full supply, after a 100 µs ramp and after a 1 µs ramp. The signoff run of the CI section of the README measured the slowest settling over 10 mismatch samples at each of tt, slow and fast as 0.140 µs (slow, sample 7), against the limit of 10 µs. With the start-up removed (the fault startup_removed) the low-state run never settles, and the faults check of the same run shows spec:startup failing.

## Predicted and measured figures

The predictions come from the VBE runs and the gm/ID tables, with MN2's drain at the TIA's node nb of each corner. The measured figures are from the signoff run of the CI section of the README, on the schematic, because the bandgap has no layout yet. The bandgap bench holds iref at vdd − 0.53 V.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Vb predicted (V) | 0.2099 | 0.2109 | 0.2100 | 0.2123 |
| Vb measured (V) | 0.2091 | 0.2101 | 0.2089 | |
| Iref predicted (µA) | 119.9 | 105.4 | 138.6 | 105.4 |
| Iref measured (µA) | 121.0 | 107.4 | 138.9 | |
| own supply current, Iref leg excluded, predicted (µA) | 115 | 104 | 129 | 106 |
| vb_tc_ppm (ppm/K) | 52.0 | 54.2 | 47.7 | |
| vb_line_mv_per_v (mV/V) | 5.99 | 4.02 | 10.28 | |
| sweep_split_mv (mV) | 0.00064 | 0.000002 | 0.000001 | |
| vce_max_v (V) | 0.770 | 0.774 | 0.768 | |

The predicted Iref is the design value that the TIA's figures use and that `morgm netlist` writes into build/benches/design.inc (iref_design_tt and so on). It is 12% below tt at slow and 16% above at fast, close to 1/R of rppd. `cargo test --test bandgap -- --nocapture` repeats the comparison with MN2's drain at each corner's node nb.

Two stretch rows are missed on the schematic. The temperature coefficient misses its 50 ppm/K at tt and at slow and meets it at fast. Line regulation is 6.0 and 10.3 mV/V at tt and fast against 5 (4.0 mV/V at slow), because the output branch's MP3 and the sink's MP4 see the supply across their drains while MP1 sees it less VBE. A cascode on the mirror would need about 0.2 V more than the 0.37 V that the cold corner leaves across it at 1.14 V.

## Benches

| bench | deck | figures |
|---|---|---|
| bandgap | benches/bandgap.sp | vb_v, iref_ua at the corner, then vb_error_mv, iref_error_pct, vb_tc_ppm (box method, −40 °C to 75 °C), vb_line_mv_per_v (1.14 V to 1.26 V), sweep_split_mv (up against down, in temperature and in supply) and vce_max_v from `morgm bench bandgap` |
| startup | benches/startup.sp | settle_us, the slowest of the three runs, with each run's own settle time and the final Vb and Iref of the low-state run, from `morgm bench startup` |

A run is counted from the moment the supply reaches its final value until Vb stays within 20 mV of its design value, 0.21 V, and Iref within 5% of the corner's design value. A run that ends outside either band prints 1000. The start-up deck uses Gear integration with reltol 1e-4, because with the defaults the time step collapsed on QS in the low-state run of some mismatch samples.
