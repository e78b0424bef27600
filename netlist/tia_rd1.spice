* tia_rd1 written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_rd1 vdd vss x
XRD1_1 vdd rd1_1 vss rppd w=1.7u l=7.3u
XRD1_2 x rd1_1 vss rppd w=1.7u l=7.3u
.ends tia_rd1
