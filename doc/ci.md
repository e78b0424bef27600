# CI runs of earlier commits

The README gives the times of the latest runs. These are the runs of earlier commits, each .ci/run on a clean clone with an empty HOME, on this machine.

| run | cores | time |
|---|---|---|
| .ci/run on a clean clone of ad41a4e, empty HOME | 8 | 464 s |
| the same under `taskset -c 0,1` | 2 | 848 s |
| .ci/run on a clean clone of 8e29153, empty HOME | 8 | 500 s |
| the same under `taskset -c 0,1` | 2 | 887 s |
| .ci/run on a clean clone of 0bb09f1, empty HOME | 8 | 559 s |
| .ci/run on a clean clone of cba9e0c, empty HOME, under `taskset -c 2-7` | 6 | 580 s |
| .ci/run on a clean clone of 4204f3b, empty HOME, under `taskset -c 2-7` | 6 | 602 s |
| the same under `taskset -c 0,1`, at the same time | 2 | 1091 s |
| .ci/run on a clean clone of c5dfdc1, empty HOME | 8 | 510 s |
| the same under `taskset -c 0,1` | 2 | 1076 s |
| .ci/run on a clean clone of 1772d6b, empty HOME | 8 | 555 s |
| the same under `taskset -c 0,1` | 2 | 1210 s |
| .ci/run on a clean clone of 9fb0e0e, empty HOME | 8 | 520 s |
| the same under `taskset -c 0,1` | 2 | 986 s |
| .ci/run on a clean clone of 1a1c4c9, empty HOME | 8 | 554 s |
| .ci/run on a clean clone of eaf6da1, empty HOME | 8 | 471 s |
| the same under `taskset -c 0,1` | 2 | 916 s |
| .ci/run on a clean clone of 7f6b25d, empty HOME | 8 | 710 s |
| the same under `taskset -c 0,1` | 2 | 1290 s |
| .ci/run on a clean clone of 80c5c2a, empty HOME | 8 | 585 s |
| the same under `taskset -c 0,1` | 2 | 1290 s |
| .ci/run on a clean clone of d41236e, empty HOME | 8 | 560 s |
| .ci/run on a clean clone of 3da2fcb, empty HOME | 8 | 683 s |
| the same under `taskset -c 0,1` | 2 | 1199 s |
| .ci/run on a clean clone of 9937506, empty HOME | 8 | 561 s |
| the same under `taskset -c 0,1` | 2 | 1608 s |

ad41a4e makes the leaves list of every tree with one Makefile rule and builds byte-equal design files, GDS and estimates to 8e29153's. Its two runs ran one after the other with nothing else on the machine. Both ended with SIGNOFF OPEN: lef, rebuilt (45 files), lvs, pex, drc and faults (7 of 7) passed, the spec check found every core row met but core_bandwidth, which signoff/pending lists, and `morgm verify` found every figure inside its band and every core figure inside our aim. The faults took 234 s of the 8-core run and 278 s of the 2-core run.

8e29153 builds the same design as 4204f3b, with sizing in about 60% of its former time (README, section TIA core sizing), and tests the sized design's rules with pass 2's drops. Its two runs ran one after the other with nothing else on the machine but document edits and, during the 2-core run, one `make shorted` on cores 2 to 7. Both ended with SIGNOFF OPEN: lef, rebuilt (45 files), lvs, pex, drc and faults (7 of 7) passed, the spec check found every core row met but core_bandwidth, which signoff/pending lists, and `morgm verify` found every figure inside its band and every core figure inside our aim. The faults took 269 s of the 8-core run and 277 s of the 2-core run. An 8-core run of 9f093cf, the commit before it, with the same sources but one test, took 449 s.

4204f3b puts the wiring's resistance into the estimate and the model and sizes on the widened grid (doc/tia_core.md, section Sizing). Its two runs ran at the same time, one on cores 2 to 7 and one on cores 0 and 1, so the first is a 6-core figure and the two shared the machine. Both ended with SIGNOFF OPEN: lock, lef, rebuilt (45 files), lvs, pex, drc and faults (7 of 7) passed, the spec check found every core row met but core_bandwidth, which signoff/pending lists, and `morgm verify` found every figure inside its band and every core figure inside our aim. The faults took 254 s of the 6-core run and 314 s of the 2-core run. cba9e0c changes only documents, a pending row's reason and the message strings of one test; its run on cores 2 to 7 ended alike (faults 264 s). 0bb09f1 changes only the README over cba9e0c, and its 8-core run ended alike too (faults 261 s), with nothing else running on the machine.

9fb0e0e builds both passes: pass 1 with the wiring allowance, its netlist and layout in build/pass1, then pass 2 on that layout's estimate and the extracted form's gm/ID tables, whose netlist and layout in build/ are the ones signed off. Its runs ended with SIGNOFF OPEN, and `morgm verify` found every prediction inside its band, pass 2's against the extracted core included. lef, rebuilt (45 files, the extracted-form tables and design/design.toml among them), lvs, pex, drc and faults passed, and the spec check found the core rows met but core_bandwidth, which signoff/pending lists. During its 2-core run, other work on this machine held cores 2 to 7 for document edits only. 1a1c4c9, the same passes before in, x and out were doubled, ran on 8 cores; its 2-core run was stopped in its faults check by a kill meant for another run of `make test`, and was not repeated. eaf6da1 routes vb and iref wide; during its 2-core run other work held cores 2 to 7 with builds and simulations, and one cargo build used all eight cores for about a minute.

7f6b25d lays out tia_core whole. In its runs lvs, pex, drc and lef judged tia_core alone, which holds the eleven arrays, and the spec check added the core testbench on the extraction (88 s of spec on 8 cores, 309 s on 2). The core rows core_bandwidth and core_peaking are open there, and `make antenna` found no violation. The faults took 559 s of the 2-core run, and nothing else ran on this machine during it. 80c5c2a places the eleven arrays of the core from its sized netlist. During its 2-core run other work held the remaining six cores, and one short signoff run used all eight for about 16 s. 3da2fcb gives each KLayout run a temporary folder of its own and changes nothing else that the runs measure, so the two earlier pairs show how much the times vary on this machine. d41236e moves the integrate-and-divide step into one function and gives the same figures. It was run on 8 cores only. Every run ended with SIGNOFF OPEN, and `morgm verify` found every prediction inside its band. lef, rebuilt, lvs, pex, drc and faults passed. In the runs of 80c5c2a, rebuilt held 35 files (the netlists of the eleven arrays, tia, tia_core and bandgap, their LEF, the eight gm/ID tables, the well table and the pass-1 design file), and lvs, pex and drc judged the eleven arrays. The faults are guard_ring_dropped, rf_segment_open, startup_removed, stale_gmid_table, rd2_from_iss, rd2_halved and rf_halved. spec is open on every row, because no block has a layout. The schematic meets the six binding rows and the bandgap's five project rows, and misses the headroom row through MR alone (doc/tia.md). The spec check took 271 s and the faults check 678 s of the 2-core run of 80c5c2a. Most of the faults check is the startup testbench over 10 mismatch samples at three corners under startup_removed, and the sizing that the faults startup_removed, guard_ring_dropped and rd2_from_iss each run again after their patch. The sizing also runs twice in each CI run, once for the build and once in `make repeat`.

1772d6b draws the core again for its fast nodes (doc/tia_core.md, section Redrawn for the fast nodes), adds `make wiring`'s budgets, the core_rail_drop row and two units of Q1 in the bandgap. Both runs ended with SIGNOFF OPEN: lock, lef, rebuilt (45 files), lvs, pex, drc and faults (7 of 7) passed, the spec check found every core row met but core_bandwidth and core_rail_drop, which signoff/pending lists, and `morgm verify` found every figure inside its band. The faults took 332 s of the 8-core run and 596 s of the 2-core run. During the 2-core run nothing else ran on this machine but document edits. c5dfdc1 only merges duplicated helpers of the tiler, router and estimate; its GDS, LEF and estimates are byte-equal to those of 1772d6b, and its runs ended alike (faults 313 s on 8 cores and 512 s on 2).
