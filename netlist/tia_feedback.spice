* tia_feedback written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_feedback out in vss
XRF_1 out in vss rppd w=1u l=2.35u
.ends tia_feedback
