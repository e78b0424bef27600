Design review
=============

The design is the ``tia`` block for IHP SG13G2 at 1.2 V, a feedback TIA whose gate reference and tail current come from a sub-1 V current-mode bandgap, as set out in the plan (morgm architecture). Every finding of the Design review of the first plan changed the plan, and no limit of the specification was eased.

So far we have the gm/ID tables, the article's relations, the sizing and netlist of the TIA core, and the first array cells (``tia_input``, ``tia_pair``, ``tia_tail`` and ``tia_feedback``). The cells have their netlists, tiled GDS and LEF, DRC, LVS and extraction in CI, and the faults ``guard_ring_dropped`` and ``rf_segment_open``. There is no testbench of the block and no bandgap yet. Where the covering test waits on one of these, the table says "not built yet" and names the key that stays in the pending list until the test is met.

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
     - ``the_core_netlist_holds_every_unit_and_both_decouplings`` in tests/tia_core.rs requires CVB on vb and CNB on nb, each at least 2 pF at every corner of the design (2.04 pF of CVB at slow_cold). Sizing predicts with 64 kΩ behind vb. tia:spec:bandwidth on the extracted ``tia`` is not built yet (tia:spec:bandwidth).
   * - A real tail mirror costs the slow corner its bandwidth. M4 (8 × 20 µm) with nb undecoupled puts 110 to 260 fF on ``t`` and gives 4.3 to 4.9 GHz before wiring, against 7.6 GHz with an ideal tail.
     - Blocks bandwidth
     - The tail mirror and CNB (at least 2 pF from nb to vdd) are modelled from the first pass, and the pair width and ISS are in the sizing grid. The new start gives 5.4 to 5.7 GHz at slow with 5 fF of wiring a node.
     - The tail mirror, CNB, the pair unit and Iref are in the sizing grid. ``prediction_against_the_schematic_at_every_corner`` holds the model, mirror included, to ngspice runs of netlist/tia_core.spice at tt, slow, fast and slow_cold. tia:spec:bandwidth is not built yet (tia:spec:bandwidth).
   * - CF is sized at the fast corner alone. With the real tail, slow and slow-cold peak more than fast (1.7 dB at slow-cold with 5 fF a node).
     - Blocks peaking
     - CF is sized against the largest peaking over the corners and the crossings.
     - Sizing takes CF as the least that holds the greatest peaking over tt, slow, fast and slow_cold to 1.0 dB. ``least_bandwidth_and_greatest_peaking_in_both_orders`` in tests/tia_core.rs checks that pick. tia:spec:peaking and the crossings run are not built yet (tia:spec:peaking, morgm:study:crossings).
   * - The tail runs out of headroom and the mirror does not track. At ss, −40 °C and 1.14 V the VSD of M4 falls to 0.10 V and ISS to 0.6 mA. A fixed Rb gives ISS of 0.75, 0.94 and 1.12 mA over slow, tt and fast, and no width of M4 reaches a VDSsat of 90 mV or less.
     - Blocks sizing, degrades balance
     - Headroom is budgeted at slow-cold, Rb is replaced by the replica MR with its gate at vb, and VDSsat is taken as 2·ID/gm with 50 mV of margin.
     - ``headroom_rule_just_past_and_just_inside`` in tests/tia_core.rs, and sizing checks the rule at tt, slow, fast and slow_cold. MR breaks it at tt and fast in every grid point (morgm:sizing:headroom_mr). The op testbench at the crossings is not built yet (morgm:study:crossings).
   * - The model's capacitances leave out the junctions. PSP reports a Cdd of 3.8 fF for a 160 µm M4, where an AC run gives 260 fF.
     - Degrades every prediction
     - Table capacitances are taken from the AC admittance.
     - ``table_capacitances_against_a_transient_charge`` in tests/gmid.rs holds Cgg, Cgs, Cgd, Cdd and Csb of the committed nmos tt row (L 0.13 µm, VDS 0.4 V, VGS 0.6 V) within 2% of a transient charge measurement of the same device. ``table_row_against_a_direct_operating_point`` also requires the table's Cgg to exceed three times the model's operating-point cgg there (5.72 fF against 1.52 fF for the 4 µm device).
   * - The rd2_from_iss fault cannot fail output_dc. RF carries no DC, and RD2 = VGS1/ISS moves ``out`` by only −35 to −49 mV, inside ±100 mV.
     - Blocks sign-off (faults check)
     - The fault entry expects spec:bandwidth to fail instead, which drops to 2.4 to 2.8 GHz.
     - The faults check in CI. Not built yet (morgm:fault:rd2_from_iss, which waits on morgm:sizing:tia).
   * - A locked agreement band has no measured figure. The band holds op.vout_v, but the op testbench prints only idd_ma and vout_offset_mv.
     - Blocks morgm verify
     - The op testbench prints vout_v.
     - A verify test in which a missing figure fails. Not built yet (morgm:predictions).
   * - The wiring band sets one net against the whole cell. The estimate of ``in`` to substrate (73 aF/µm) meets all extracted wiring with sidewall coupling (157 to 535 aF/µm a strap), a ratio of 0.14 to 0.46.
     - Blocks morgm verify
     - Every net is estimated from area, fringe and sidewall coupling, the coupling enters the loop model, and ``in`` stays as a second calculation.
     - The locked band on tia_core.wiring_fF and a unit test against the kit's extraction values. Not built yet (morgm:predictions, morgm:layout:tia_core).
   * - The rebuilt check compares the gm/ID tables with themselves. morgm gmid writes into the committed folder, and a stale table can never fail.
     - Check cannot fail
     - Tables are built in the build folder and compared with the committed copy.
     - The rebuilt check holds tables/gmid to the tables that ``make tables`` builds in build/tables/gmid in every CI run. The fault ``stale_gmid_table`` changes one value of the committed nmos tt table in a copy of the project, and the faults check requires rebuilt to fail on it.
   * - A stale estimate feeds the sizing. With an old parasitics file in the tree, pass 1 sizes from it, the committed netlist becomes a third iteration, and the rebuilt check can fail.
     - Blocks sign-off
     - Pass 1 reads no estimate, pass 2 reads only the output of pass 1, and both are Makefile targets.
     - ``make repeat`` within ``make test`` sizes and netlists a second time from nothing and requires byte-equal netlists and design file. Pass 1 is the Makefile target ``pass1`` and reads no estimate. Pass 2 is not built yet (morgm:layout:tia_core).
   * - RD1 exceeds the rppd current limit at fast. About 0.95 mA flows in 3 µm of width (0.315 mA/µm) with bcs resistors at 1.26 V.
     - Degrades reliability, no sign-off check
     - Every rppd width is sized at its largest corner current, which makes RD1 at least 4.5 µm wide.
     - ``rppd_current_rule_just_past_and_just_inside`` in tests/tia_core.rs. The design's RD1 carries 0.719 mA at fast in 2.4 µm of width.
   * - CI does not close on 2 cores. A 25 minute run on 8 cores scales to about 80 minutes on 2, against the 60 minute limit.
     - Blocks CI
     - Only ``tia``, ``tia_core`` and ``bandgap`` are signed off once built, each fault is one named entry, and every CI time is measured under ``taskset -c 0,1`` and written in the README.
     - The CI times in the README, measured on 8 cores and under ``taskset -c 0,1``.
   * - transimpedance_1k is out of reach. Zt stays below RF, RF above about 1.1 kΩ costs the slow-corner bandwidth, and at RF = 800 Ω Zt cannot pass 59 dBΩ.
     - Stretch row only
     - None, because this topology cannot reach the row without failing the binding bandwidth row. The row stays printed as unmet with its best figure.
     - The stretch row, printed unmet in every signoff run. Not built yet (tia:spec:transimpedance_1k).
   * - The bandgap has a second operating point. With the start-up sensing the mirror's NMOS diode, the core sat at a = b = 0.11 V and Vb = 26 mV at tt and 1.14 V, and a DC temperature sweep fell into that state at some corners.
     - Blocks every row through Vb and Iref
     - The start-up senses node a. The bandgap testbench sweeps temperature and supply in both directions, and the startup row ramps the supply at every corner and crossing.
     - The bandgap testbench, the startup row and the crossings run. Not built yet (morgm:sizing:bandgap, morgm:study:crossings).
   * - rhigh would move Iref with temperature. Iref follows 1/R, and rhigh's −2300 ppm/K moves the tail current by ±13% over −40 °C to 75 °C.
     - Degrades the TIA's margins at the corners
     - The bandgap resistors are rppd (170 ppm/K).
     - iref_ua of the bandgap testbench at the three corners. Not built yet (morgm:sizing:bandgap).

Later cases
-----------

Three further cases were raised against the plan after these fixes. The design will follow the rule given for each, and none of them is built yet.

.. list-table::
   :header-rows: 1
   :widths: 34 14 28 24

   * - Failing case
     - Severity
     - Rule
     - Covered by
   * - The startup row passes a bandgap that locks low. The row asks for Vb within 1% of its own final value. A core stuck with node a at 0.5 V and both npn off carries 6.7 µA a branch and rests at Vb = 0.12 V instead of 0.26 V, and that rest is its final value.
     - Check cannot fail, blocks every row through Vb and Iref
     - settle_us counts until Vb stays within 1% of its final value and within 20 mV of the design value. Iref is judged against its design value in the same way, and a run that never enters the band fails.
     - Not built yet (morgm:bench:startup_design_value).
   * - A few millivolts of OTA offset can hold the bandgap low, and no start-up run includes mismatch. At −40 °C (VBE of 0.79 V at 5 µA) with node a at 0.65 V, Q1 carries about 5 nA and a and b differ by at most 2.5 mV across 75 kΩ. A 5 mV offset of the wrong sign or 1% of mirror mismatch outweighs this.
     - Blocks every row through Vb and Iref
     - The startup testbench runs fixed-seed mismatch samples at the cold and hot extremes and is judged on absolute Vb. The start-up trip window is specified against VBE over temperature with OTA and mirror offset included, and must still pull at 0.65 V cold and be off at 0.65 V hot.
     - Not built yet (morgm:bench:startup_mismatch).
   * - The pair's n-well junction on ``t`` is missing from the budget and the predictions. The four-terminal sg13_lv_pmos has no substrate node, and its model cannot hold the well-to-substrate junction. A well holding 128 µm of PMOS, its dummies and its ring covers a few hundred µm², typically tens of fF, and the slow corner stood at 5.4 GHz against 5 GHz before this load.
     - Blocks bandwidth
     - The junction is computed from well area and perimeter and added to ``t`` (and to ``nd`` for the well of MR) in sizing and prediction. If the extraction leaves it out, it is added explicitly to the simulated netlist.
     - Not built yet (morgm:model:nwell_junction).

We read the extraction of ``tia_pair`` that ``signoff extract signoff/tia.toml tia_pair`` wrote from the layout of this issue. Its n-well covers 417.69 µm² with a perimeter of 87.58 µm, as measured with KLayout on build/gds/tia_pair.gds. At the kit's diode values for the well (70.13 aF/µm² and 0.471 fF/µm) that is about 29 fF of area and 41 fF of sidewall, about 71 fF at 0 V. The extracted netlist holds only 0.36 fF from ``t`` to the substrate, all of it wiring, because Magic's SG13G2 extraction rules define no well junction. The junction must therefore be added explicitly to the simulated netlist, and the row stays open as morgm:model:nwell_junction.
