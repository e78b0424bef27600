.subckt arr_a in x vss
XM1_1 x in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends arr_a
