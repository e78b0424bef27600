* A core netlist cut short in a unit's line, for the tiler to refuse.
.subckt tia_core in out vdd vss vb iref
XM1_1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_2 x in vss sg13_lv_nmos w=4u l=
.ends tia_core
