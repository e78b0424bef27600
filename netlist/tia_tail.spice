* tia_tail written by morgm netlist from layout/arrays.toml
.subckt tia_tail t nd nb vdd
XM4_1 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_2 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_3 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_4 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_5 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_6 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_7 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM4_8 t nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XMREF_1 nd nb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends tia_tail
