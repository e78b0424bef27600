* tia_rd2 written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_rd2 out vss
XRD2_1 out vss vss rppd w=1.8u l=7.65u
.ends tia_rd2
