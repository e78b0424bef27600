* hand-made extraction of core: in 4.0 fF, x 9.0 fF, out 3.0 fF
.subckt core in out vss
XM1_1 x__1 in__1 vss vss sg13_lv_nmos w=1u l=0.13u
R0 in__1 in__2 1.5
C0 in__1 vss 2f
C1 in__2 x__1 1f
C2 x__1 vss 4.5f
C3 x__2 out 2e-15
C4 in__1 out__w1 1f
C5 x__2 t 1.5f
.ends
