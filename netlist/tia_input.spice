* tia_input written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_input x in vss
XM1_1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_2 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_3 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_4 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_5 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_6 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_7 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_8 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_9 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_10 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_11 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_12 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends tia_input
