Design review
=============

The design is the ``tia`` block for IHP SG13G2 at 1.2 V, a feedback TIA whose gate reference and tail current come from a sub-1 V current-mode bandgap, as set out in the plan (morgm architecture). Every finding of the Design review of the first plan changed the plan, and no limit of the specification was eased.

So far we have the gm/ID tables, the article's relations, the sizing and netlist of the TIA core and of the bandgap, the bandgap's testbenches on its schematic, the testbenches of the ``tia`` block on its schematic with ``morgm verify``, and the eleven array cells of the TIA core, placed from its sized netlist (doc/tia_core.md, section Arrays). The cells have their netlists, tiled GDS and LEF, and are checked in CI by DRC, LVS and extraction inside tia_core, with the faults ``guard_ring_dropped``, ``rf_segment_open``, ``startup_removed``, ``rd2_from_iss``, ``rd2_halved`` and ``rf_halved``. The core ``tia_core`` is placed and routed and is measured on its extraction by the core testbench (doc/tia_core.md, section Core layout). The bandgap and the top have no layout yet, so every row of ``tia`` is held to its schematic. Figures named "signoff run" come from the run in the CI section of the README. Where the covering test waits on one of these, the table says "not built yet" and names the key that stays in the pending list until the test is met.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 28 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Nothing decouples vb. The bandgap leaves about 64 kΩ at vb, the gate of M3 follows ``t``, and the slow-corner bandwidth drops from 6.97 GHz to 0.93 GHz.
     - Blocks bandwidth and noise
     - CVB of at least 2 pF from vb to vss beside M3. The source impedance of vb is part of the prediction model.
     - ``the_core_netlist_holds_every_unit_and_both_decouplings`` in tests/tia_core.rs requires CVB on vb and CNB on nb, each at least 2 pF at every corner of the design (2.05 pF of CVB at slow_cold). Sizing predicts with 64 kΩ behind vb. The ac testbench drives ``tia``, where the bandgap itself sits behind vb, and meets 5 GHz on the schematic at every corner (5.11 GHz at slow, signoff run). The extracted ``tia`` waits on its layout (tia:spec:bandwidth).
   * - A real tail mirror costs the slow corner its bandwidth. M4 (8 × 20 µm) with nb undecoupled puts 110 to 260 fF on ``t`` and gives 4.3 to 4.9 GHz before wiring, against 7.6 GHz with an ideal tail.
     - Blocks bandwidth
     - The tail mirror and CNB (at least 2 pF from nb to vdd) are modelled from the first pass, and the pair width and ISS are in the sizing grid. The new start gives 5.4 to 5.7 GHz at slow with 5 fF of wiring a node.
     - The tail mirror, CNB, the pair unit and Iref are in the sizing grid. ``prediction_against_the_schematic_at_every_corner`` holds the model, mirror included, to ngspice runs of netlist/tia_core.spice at tt, slow, fast and slow_cold. The schematic of ``tia`` gives 5.82, 5.11 and 6.80 GHz at tt, slow and fast (signoff run). The extracted ``tia`` waits on its layout (tia:spec:bandwidth).
   * - CF is sized at the fast corner alone. With the real tail, slow and slow-cold peak more than fast (1.7 dB at slow-cold with 5 fF a node).
     - Blocks peaking
     - CF is sized against the largest peaking over the corners and the crossings.
     - Sizing takes CF as the least that holds the greatest peaking over tt, slow, fast and slow_cold to 1.0 dB. ``least_bandwidth_and_greatest_peaking_in_both_orders`` in tests/tia_core.rs checks that pick. The schematic of ``tia`` peaks by 0.06 dB at most, at fast (signoff run). The extracted ``tia`` waits on its layout (tia:spec:peaking), and the crossings are not run yet (morgm:study:crossings).
   * - The tail runs out of headroom and the mirror does not track. At ss, −40 °C and 1.14 V the VSD of M4 falls to 0.10 V and ISS to 0.6 mA. A fixed Rb gives ISS of 0.75, 0.94 and 1.12 mA over slow, tt and fast, and no width of M4 reaches a VDSsat of 90 mV or less.
     - Blocks sizing, degrades balance
     - Headroom is budgeted at slow-cold, Rb is replaced by the replica MR with its gate at vb, and VDSsat is taken as 2·ID/gm with 50 mV of margin.
     - ``headroom_rule_just_past_and_just_inside`` in tests/tia_core.rs, and sizing checks the rule at tt, slow, fast and slow_cold. MR breaks it at tt and fast in every grid point (morgm:sizing:headroom_mr). The op testbench measures VDS − vdss of every MOS device of the core on the block, and the row headroom holds it to 50 mV at every corner. On the schematic MR misses it at tt and fast (−25 and −104 mV, signoff run) and every other device keeps at least 61.7 mV (tia:spec:headroom/schematic). The op testbench is not run at the crossings yet (morgm:study:crossings).
   * - The model's capacitances leave out the junctions. PSP reports a Cdd of 3.8 fF for a 160 µm M4, where an AC run gives 260 fF.
     - Degrades every prediction
     - Table capacitances are taken from the AC admittance.
     - ``table_capacitances_against_a_transient_charge`` in tests/gmid.rs holds Cgg, Cgs, Cgd, Cdd and Csb of the committed nmos tt row (L 0.13 µm, VDS 0.4 V, VGS 0.6 V) within 2% of a transient charge measurement of the same device. ``table_row_against_a_direct_operating_point`` also requires the table's Cgg to exceed three times the model's operating-point cgg there (5.72 fF against 1.52 fF for the 4 µm device).
   * - The rd2_from_iss fault cannot fail output_dc. RF carries no DC, and RD2 = VGS1/ISS moves ``out`` by only −35 to −49 mV, inside ±100 mV.
     - Blocks sign-off (faults check)
     - The fault entry expects spec:bandwidth to fail instead, which drops to 2.4 to 2.8 GHz.
     - The fault ``rd2_from_iss`` patches the relation that sizing uses. Sizing then refuses every grid point, because M3 takes the whole tail and M4 loses its headroom at slow, so no netlist carries the fault and the faults check takes the refusal of ``make``, at pass 1, as the catch; the patch acts on pass 2 as well. The fault ``rd2_halved`` plants the same error in the built netlist, and spec:bandwidth fails on it (0.32 GHz at slow, signoff run).
   * - A locked agreement band has no measured figure. The band holds op.vout_v, but the op testbench prints only idd_ma and vout_offset_mv.
     - Blocks morgm verify
     - The op testbench prints vout_v.
     - The op testbench prints vout_v. ``a_figure_missing_from_the_run_fails`` and ``garbled_report_fails`` in tests/verify.rs, and ``morgm verify`` in ``make test`` compares op.vout_v at every corner (doc/predictions.md).
   * - The wiring band sets one net against the whole cell. The estimate of ``in`` to substrate (73 aF/µm) meets all extracted wiring with sidewall coupling (157 to 535 aF/µm a strap), a ratio of 0.14 to 0.46.
     - Blocks morgm verify
     - Every net is estimated from area, fringe and sidewall coupling, the coupling enters the loop model, and ``in`` stays as a second calculation.
     - ``the_estimate_of_small_layouts_agrees_with_magic`` in tests/parasitics.rs holds the estimate of 59 capacitors in 19 small layouts to Magic's extraction of them within 2% or 3 aF. ``make wiring`` in ``make test`` holds each of ``in``, ``x``, ``out`` and ``t`` within 0.67 to 1.5 of Magic's extraction of tia_core (0.988 to 1.006), and ``morgm verify`` holds the sum over all nets to tia_core.wiring_fF (1.031, doc/predictions.md). The coupling does not enter the loop model yet; that is pass 2.
   * - The rebuilt check compares the gm/ID tables with themselves. morgm gmid writes into the committed folder, and a stale table can never fail.
     - Check cannot fail
     - Tables are built in the build folder and compared with the committed copy.
     - The rebuilt check holds tables/gmid to the tables that ``make tables`` builds in build/tables/gmid in every CI run. The fault ``stale_gmid_table`` changes one value of the committed nmos tt table in a copy of the project, and the faults check requires rebuilt to fail on it.
   * - A stale estimate feeds the sizing. With an old parasitics file in the tree, pass 1 sizes from it, the committed netlist becomes a third iteration, and the rebuilt check can fail.
     - Blocks sign-off
     - Pass 1 reads no estimate, pass 2 reads only the output of pass 1, and both are Makefile targets.
     - ``make repeat`` within ``make test`` runs both passes a second time from nothing and requires byte-equal design files, netlists, GDS, LEF and parasitic estimates of both. Pass 1 is the Makefile target ``pass1`` and reads no estimate; pass 2 (``pass2``) reads only pass 1's estimate and the extracted form's tables.
   * - RD1 exceeds the rppd current limit at fast. About 0.95 mA flows in 3 µm of width (0.315 mA/µm) with bcs resistors at 1.26 V.
     - Degrades reliability, no sign-off check
     - Every rppd width is sized at its largest corner current, which makes RD1 at least 4.5 µm wide.
     - ``rppd_current_rule_just_past_and_just_inside`` in tests/tia_core.rs. The design's RD1 carries 0.686 mA at fast in 2.3 µm of width.
   * - CI does not close on 2 cores. A 25 minute run on 8 cores scales to about 80 minutes on 2, against the 60 minute limit.
     - Blocks CI
     - Only ``tia``, ``tia_core`` and ``bandgap`` are signed off once built, each fault is one named entry, and every CI time is measured under ``taskset -c 0,1`` and written in the README.
     - The CI times in the README, measured on 8 cores and under ``taskset -c 0,1``.
   * - transimpedance_1k is out of reach. Zt stays below RF, RF above about 1.1 kΩ costs the slow-corner bandwidth, and at RF = 800 Ω Zt cannot pass 59 dBΩ.
     - Stretch row only
     - None, because this topology cannot reach the row without failing the binding bandwidth row. The row stays printed as unmet with its best figure.
     - The stretch row, printed unmet in every signoff run (55.17 dBΩ at fast on the schematic, signoff run).
   * - The bandgap has a second operating point. With the start-up sensing the mirror's NMOS diode, the core sat at a = b = 0.11 V and Vb = 26 mV at tt and 1.14 V, and a DC temperature sweep fell into that state at some corners.
     - Blocks every row through Vb and Iref
     - The start-up senses node a. The bandgap testbench sweeps temperature and supply in both directions, and the startup row ramps the supply at every corner and crossing.
     - (14) The bandgap testbench sweeps temperature and supply up and down, and the row vref_split holds sweep_split_mv to 1 mV (0.0006 mV at most on the schematic, signoff run of this issue). The startup row starts every run from the low state too. ``split_takes_the_greatest_first_or_last`` and ``split_of_a_step_in_one_point`` in tests/bench.rs hold the split code. The crossings run is not built yet (morgm:study:crossings), and the rows wait on the bandgap layout (tia:spec:vref_split).
   * - rhigh would move Iref with temperature. Iref follows 1/R, and rhigh's −2300 ppm/K moves the tail current by ±13% over −40 °C to 75 °C.
     - Degrades the TIA's margins at the corners
     - The bandgap resistors are rppd (170 ppm/K).
     - (15) R1, R2A, R2B and R3 are rppd. On the design built the bandgap testbench measured Iref of 121.0, 107.4 and 138.9 µA at tt, slow and fast, close to 1/R of rppd, and the row vref_design_iref holds it within 5% of morgm's prediction at each corner (1.88% at most). ``prediction_against_the_schematic_at_every_corner`` in tests/bandgap.rs holds Vb and Iref to ngspice at all four corners.

Later cases
-----------

Further cases were raised against the plan after these fixes, the first three as issue 6 and the others in a later review. The number in brackets is the finding's number in that review.

.. list-table::
   :header-rows: 1
   :widths: 34 14 28 24

   * - Failing case
     - Severity
     - Rule
     - Covered by
   * - The startup row passes a bandgap that locks low. The row asks for Vb within 1% of its own final value. A core stuck with node a at 0.5 V and both npn off carries 6.7 µA a branch and rests at Vb = 0.12 V instead of 0.26 V, and that rest is its final value.
     - Check cannot fail, blocks every row through Vb and Iref
     - settle_us counts from the moment the supply is full until Vb stays within 20 mV of the design value and Iref within 5% of the corner's design value. A run that ends outside either band prints 1000.
     - (16) The startup row. ``settle_never_entering_the_band_gives_1000``, ``settle_leaving_the_band_at_the_end_gives_1000``, ``settle_counts_the_last_entry`` and ``settle_just_past_10_us`` in tests/bench.rs. The fault ``startup_removed`` leaves the core in its low state, and the faults check of the signoff run requires spec:startup to fail on it.
   * - A few millivolts of OTA offset can hold the bandgap low, and no start-up run includes mismatch. At −40 °C (VBE of 0.79 V at 5 µA) with node a at 0.65 V, Q1 carries about 5 nA and a and b differ by at most 2.5 mV across 75 kΩ. A 5 mV offset of the wrong sign or 1% of mirror mismatch outweighs this.
     - Blocks every row through Vb and Iref
     - The startup testbench runs fixed-seed mismatch samples at every corner and is judged on absolute Vb and Iref. The start-up compares node a with the VBE of a replica npn13G2 at about 0.5 µA, never with a MOS threshold, and its window is specified against VBE over temperature with three sigma of amplifier, mirror and comparator offset.
     - (18) The startup row over 10 mismatch samples at tt, slow and fast (0.141 µs at most on the schematic). Sizing refuses a window margin under zero at any temperature of any corner (least 24.6 mV, doc/bandgap.md), tested by ``headroom_and_window_rules_just_past_and_just_inside``, ``the_window_takes_the_least_margin_in_either_order`` and ``the_sized_bandgap_keeps_every_rule`` in tests/bandgap.rs. The row waits on the bandgap layout (tia:spec:startup).
   * - A fast supply ramp starts a Banba core that has no start-up at all. Without a start-up the core sat at Vb = 0 in an operating point, yet settled at 0.287 V after a 1 µs or 10 µs ramp.
     - Check cannot fail
     - The startup testbench starts from the low state at full supply (the mirror gate held at vdd by .ic, without uic), after a 100 µs ramp and after a 1 µs ramp, and takes the slowest. The row counts only once ``startup_removed`` fails it.
     - (17) benches/startup.sp and the fault ``startup_removed``, which the faults check of the signoff run shows failing spec:startup. Without the start-up the low-state run stays near 0 V.
   * - The tail current at slow was taken from an ideal Iref. An Iref of 150 µA at tt is about 136 µA at slow, where rppd is 10% high, and the probe point of 5.17 GHz and 1.25 dB becomes 5.06 GHz and 1.48 dB.
     - Degrades bandwidth and peaking
     - Prediction and the TIA's testbenches take Iref from the bandgap at each corner.
     - (19) After sizing the bandgap, ``morgm size`` predicts the TIA with the bandgap's Iref of each corner (105.4 µA at slow), widens RD1 and RD2 where that Iref needs it, and writes the schematic decks of tests/cases/tia_core with the same Iref, which ``prediction_against_the_schematic_at_every_corner`` in tests/tia_core.rs runs. Every testbench of ``tia`` holds the bandgap, whose Iref at slow was 107.4 µA in the bandgap testbench, and the schematic meets 5.08 GHz there with 0.15 dB of peaking (signoff run).
   * - The headroom rule and the bandwidth row cannot both be met at the starting point. VSD3 + VSD4 = VDD − VGS1 = 0.444 V at slow against 0.407 V of VDSsat for M3 and M4, so Vb only moves the shortfall between the two devices.
     - Blocks bandwidth, or sizing finds nothing
     - Sizing treats Vb, W1, RD1, the pair, the tail and Iref as one trade with the rule kept at every corner and at slow_cold, and the margin on bandwidth is made in layout.
     - (20) ``headroom_rule_just_past_and_just_inside`` in tests/tia_core.rs and the sizing grid. On the block the row headroom holds the op testbench's VDS − vdss to 50 mV at every corner. On the schematic M3 keeps 62 to 80 mV and M4 73 to 283 mV, and only MR misses (tia:spec:headroom/schematic, signoff run).
   * - The pair's n-well junction on ``t`` is missing from the budget and the predictions. The four-terminal sg13_lv_pmos has no substrate node, and its model cannot hold the well-to-substrate junction. A well holding 128 µm of PMOS, its dummies and its ring covers a few hundred µm², typically tens of fF, and the slow corner stood at 5.4 GHz against 5 GHz before this load.
     - Blocks bandwidth
     - The junction is computed from well area and perimeter and added to ``t`` (and to ``nd`` for the well of MR) in sizing and prediction. If the extraction leaves it out, it is added explicitly to the simulated netlist.
     - (21) Every testbench of ``tia`` adds the kit's ddnwpsub on ``t`` and ``nd`` with the well's area and perimeter, and the ac testbench prints its capacitance at the operating point (60.59 fF on ``t`` at slow on the schematic, signoff run). It costs 1.3% of the bandwidth at slow (doc/tia_core.md). ``well_report_matches_klayout_on_the_same_gds`` in tests/wells.rs holds the tiler's well figures to KLayout. Sizing and the testbenches take the wells from tables/wells.csv, which `morgm wells` writes from the pair and replica arrays tiled at every pair unit of the grid, and ``make test`` holds the wells drawn for the design to the ones sizing used (``morgm wells --design``, tested by ``drawn_wells_are_held_to_the_ones_sizing_used`` in tests/wells.rs). That the junction lands on ``t`` of the extracted netlist waits on the layout (morgm:model:nwell_junction).

We read the extraction of the first ``tia_pair``, drawn at the plan's starting sizes, that ``signoff extract signoff/tia.toml tia_pair`` wrote. Its n-well covers 417.69 µm² with a perimeter of 87.58 µm, as measured with KLayout on build/gds/tia_pair.gds. At the kit's diode values for the well (70.13 aF/µm² and 0.471 fF/µm) that is about 29 fF of area and 41 fF of sidewall, about 71 fF at 0 V. The extracted netlist holds only 0.36 fF from ``t`` to the substrate, all of it wiring, because Magic's SG13G2 extraction rules define no well junction. The junction must therefore be added explicitly to the simulated netlist, and the row stays open as morgm:model:nwell_junction.

The extracted form and pass 2
-----------------------------

These cases came from a review of the extracted form and of pass 2, after pass-1 sizing. Where the covering test waits on pass 2 or on the tiler's estimate, the row names the pending key.

.. list-table::
   :header-rows: 1
   :widths: 34 14 28 24

   * - Failing case
     - Severity
     - Rule
     - Covered by
   * - CF sized for peaking alone can leave a mid-band dip. In the extracted form the pass-1 CF dipped to −3 dB at 1.7 GHz at slow_cold.
     - Blocks bandwidth at a crossing
     - The ac post step prints the lowest point before the peak (dip_db), the bandwidth is the first −3 dB crossing, and a project row holds dip_db at −2 dB or above on the extracted core.
     - (22) ``ac_figures_of_a_response_that_dips_before_its_peak`` and ``dip_takes_the_highest_peak_in_either_order`` in tests/tia_bench.rs. The row core_dip holds on the extracted core at every corner (−0.77 dB at slow, doc/tia_core.md, section Core layout). Both passes choose CF with the cmim at its corner value and refuse a point whose CF leaves a dip below −2 dB at any corner or at slow_cold (``pass_2_keeps_the_zt_guard_band_and_the_dip`` in tests/tia_core.rs), and ``the_models_bandwidth_is_the_first_crossing_of_a_dip`` in tests/tia_bench.rs holds the model's bandwidth to a dip's crossing. The fast-hot crossing is not sized: with it, pass 2 kept one point and the bandgap sized for it failed to start in one mismatch sample (morgm:sizing:fast_hot).
   * - A floorplan in signal order puts RF and CF far from M1's gate, and ``in`` runs 50 to 80 µm beside other nets.
     - Misses the slow bandwidth row
     - The floorplan closes the loop around M1, and each net's wiring is reported against 10 fF.
     - (23) layout/floorplan.toml puts RF and CF under M1's gate strap. ``make wiring`` reports each of ``in``, ``x``, ``out`` and ``t``, estimated and extracted, and fails outside 0.67 to 1.5: 16.06 against 16.14 fF on ``in``, 34.61 against 34.89 on ``x``, 34.79 against 35.21 on ``out`` (doc/tia_core.md, section Parasitic estimate). ``x`` and ``out`` are over the 10 fF target, and the core misses the bandwidth row (tia:spec:core_bandwidth).
   * - Pass 2's inputs are not tied to the layout and tables they describe.
     - CI could pass a stale or faultless build
     - A tree for each pass, a digest in the estimate, the faults acting after pass 2.
     - (24) Pass 1's tree is build/pass1 and pass 2's is build/; pass 2 reads only pass 1's estimate, tied to build/pass1/netlist/tia_core.spice by its digest, and stops on a missing, garbled, partial or foreign one (tests/pass2.rs). The faults act on the final netlist and layout of build/. ``make repeat`` holds both design files and the netlists, GDS, LEF and estimates of both passes byte-equal from nothing.
   * - The transimpedance margin could be spent to zero.
     - CI flaky once the row is met
     - A guard band of 0.5 dB on Zt at every corner.
     - (25) Pass 1 keeps 1 dB over 54 dBΩ and pass 2 the guard band of 0.5 dB at every corner and at slow_cold (``pass_2_keeps_the_zt_guard_band_and_the_dip`` in tests/tia_core.rs, just inside and just past 54.5 dBΩ). The extracted core holds 55.04 dBΩ at fast (doc/tia_core.md, section Core layout).
   * - CVB biased below threshold gives a fifth of its inversion capacitance.
     - Misses the slow bandwidth row if drawn so
     - CVB is sized at its bias, and the floorplan keeps it off the fast paths.
     - (26) Sizing sizes CVB from the tables at its own bias (43 units, 2.02 pF at slow_cold, design/design.toml), tia_cvb draws those units, and the floorplan puts it in the bottom row, away from ``in``, ``x`` and ``out``.

These cases came from a review of the fast-node budgets, the wiring's resistance and the headroom rule, after the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 14 28 24

   * - Failing case
     - Severity
     - Rule
     - Covered by
   * - The first wiring budgets (``in`` 8, ``x`` 14, ``out`` 14, ``t`` 50 fF) keep about 41% of the drawn wiring and give about 4.8 GHz at slow.
     - The layout could meet every budget and miss its row
     - Budgets from the target: ``in`` 5, ``x`` 10, ``out`` 10, ``t`` 45 fF and 2% for the resistance; pass 2 on the estimate scaled to them must predict 5.2 GHz before the layout is drawn.
     - (27) ``make budget`` (``morgm size --budget``, tests/pass2.rs) predicted 5.2015 GHz at slow on d90c303's estimate (doc/tia_core.md, section Sizing). ``make wiring`` holds each net to its budget, and ``make shorted`` gives the resistance's share (5.17% on the design built). None is met: morgm:wiring:in, x, out and t, morgm:resistance:wiring and tia:spec:core_bandwidth stand in signoff/pending with their attempts (doc/tia_core.md, section Redrawn for the fast nodes).
   * - The budget of ``in`` lay below the arrays' own share (10 fF inside tia_input, tia_cf and tia_feedback).
     - Budget cannot be met by the means named
     - Each budget split into the share of each array and of the route.
     - (28) ``make wiring`` splits each net by the arrays that carry it, each extracted alone with signoff/arrays.toml, and the route (tests/wiring.rs). On the design built the arrays hold 10.39 fF of ``in``, 19.79 of ``x``, 19.19 of ``out`` and 65.33 of ``t``, every sum already past its net's budget.
   * - A widened grid does not fit CI: 2.85 million points at today's steps, against 8 min 42 s for 0.9 million on 4 cores.
     - CI past its 60 minutes on 2 cores
     - The search runs coarse first and refines around its best points; faults whose patch leaves sizing alone start from the built design.
     - (29) ``sizing::search`` sweeps a coarse part of the 8.3-million-point grid and refines around the best points, or around the nearest refusals while it has no candidate (tests/search.rs, against the whole sweep on stand-in scores). ``make from-design`` builds guard_ring_dropped and startup_removed from design/. The design file's ``[grid]`` table flags a choice on a bound (none today).
   * - A resistance from each terminal to the others counts the route twice or misses it.
     - Bandwidth read 8 to 11% high, or low
     - Each signal net a tree: one node an array, the route once between them, each device terminal's stubs and strap to its array.
     - (30) ``resistance::trees`` writes the tree of every net into the estimate (tests/resistance.rs: a strap and a via array against a hand calculation, and a route counted twice, which fails). Pass 2 scales stubs by 1/units and straps by length (tests/pass2.rs). The model with 100 Ω on ``x`` moves Zt as a linear ngspice deck of the same elements does; the test holds the change within 2% and the band edge's shift within 5% (tests/wires.rs).
   * - The rail drop was applied at M4 and not at MREF, which shares its strap.
     - verify fails, false headroom at slow_cold
     - Rails as resistor networks with every DC current, the drops applied at every device that carries current.
     - (31) The model solves the rails and the trees of ``x``, ``out`` and ``t`` with every device's current at each operating point. ``morgm verify`` holds the predicted sources of M4 and MREF at slow to the extracted core's operating point within 2 mV (tests/verify.rs, a case just past each end).
   * - Nothing caught a factor of two in the resistance estimate.
     - A wrong unit passes
     - The ``in`` port to M1's gates and M1's sources to the ``vss`` port held to Magic's extraction within 0.67 to 1.5.
     - (32) ``morgm resistance`` in ``make wiring``: 12.88 against 12.93 Ω and 1.11 against 1.23 Ω on the core of the run named in the README (tests/resistance.rs, cases at 0.669 and 1.501).
   * - The headroom rule on vdss sits on the row's limit.
     - Headroom row flips on extraction
     - 60 mV over vdss, solved with the rails' drops and the drop along ``t``.
     - (33) Partly. The tables carry vdss and the rule is VDS − vdss with the drops, but at 50 mV: with 60 mV no grid point keeps the block's bandwidth row on its schematic (morgm:sizing:headroom_guard in signoff/pending; doc/tia_core.md, section Sizing).
   * - CF was still chosen at the fast-hot crossing, which has no table.
     - A silent skip
     - CF at the three corners and slow_cold; fast-hot measured on the benches.
     - (34) RF and CF are chosen on the library's corners, tt, slow, fast and slow_cold (tests/search.rs). The fast-hot rows on the core bench wait on the crossings issue.
