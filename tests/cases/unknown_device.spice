* a netlist with a device that morgm does not draw
.subckt case_unknown a b vss
XM1 a b vss vss nokit_nmos w=2u l=0.13u
.ends case_unknown
