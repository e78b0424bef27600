* tia_tail written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_tail t iref vdd nd
XM4_1 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_2 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_3 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_4 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_5 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_6 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_7 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_8 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMREF_1 nd iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends tia_tail
