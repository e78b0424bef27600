* hand-made extraction of arr_a: in 2.5 fF, x 3.0 fF
.subckt arr_a in x vss
XM1_1 x in vss vss sg13_lv_nmos w=1u l=0.13u
C0 in vss 2f
C1 in__p x 0.5f
C2 x__p vss 2500a
.ends
