* tia_replica written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_replica iref vb nd
XMR_1 iref vb nd nd sg13_lv_pmos w=10u l=0.13u ng=5
.ends tia_replica
