* tia_core, extracted by Magic
.subckt tia_core in out vdd vss
X0 x__a_1_1t0 in__g1 vss__s1 vss__b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vss__s2 in__g2 x__a_1_1t1 vss__b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss__s1 vss__d vss__s1 vss__b sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 out__r in__r vss__b rppd l=2.35u w=1u b=0 postsim=1
Rw0 in in__a 10
Rw1 in__a in__g1 4
Rw2 in__a in__g2 4
Rw3 in__a in__r 7
Rw4 vss vss__s1 3
Rw5 vss vss__s2 6
Rw6 vss vss__b 1
Rw7 x__a_1_1t0 x__a_1_1t1 2
Rtie0 vdd vss 1m
Rfloat0 net_1_2_3 0 1e15
Cw0 in vss 1f
.ends tia_core
