* tia_rd2 written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_rd2 out vss
XRD2_1 out rd2_1 vss rppd w=2.4u l=3.89u
XRD2_2 vss rd2_1 vss rppd w=2.4u l=3.89u
.ends tia_rd2
