* tia_load written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_load vdd out vss
XML_1 vdd out vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends tia_load
