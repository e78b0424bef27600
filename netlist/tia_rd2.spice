* tia_rd2 written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_rd2 out vss
XRD2_1 out rd2_1 vss rppd w=2.3u l=4.05u
XRD2_2 vss rd2_1 vss rppd w=2.3u l=4.05u
.ends tia_rd2
