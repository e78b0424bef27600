* tia_input written by morgm netlist from layout/arrays.toml
.subckt tia_input x in vss
XM1_1 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_2 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_3 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_4 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_5 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_6 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_7 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_8 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_9 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_10 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_11 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_12 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_13 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_14 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_15 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends tia_input
