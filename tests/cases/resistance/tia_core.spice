* tia_core of the resistance check's tests
.subckt tia_core in out vdd vss
XM1_1 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1_2 x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRF_1 out in vss rppd w=1u l=2.35u
.ends tia_core
