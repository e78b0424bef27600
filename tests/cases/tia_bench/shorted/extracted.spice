* The cells of bench core
* tia_core, extracted by Magic
.subckt tia_core in out vdd vss vb iref
X0 x__a_572_10580t11 in__label0xt2 vss__label3xt542 vss__label3xt541 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vdd__label2xt219 iref__label5xt8 t__w_3594_11950t2 vdd__label2xt14 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 in__label0xn3 out__label1xt5 net_1_38_37_76 rppd w=0.5u l=4u
X3 vb__label4xt0 vss__label3xt70 cap_cmim w=10u l=10u
Rw0 in in__label0xt0 19.614
Rw1 in__label0xt0 in__label0xt2 15.5885
Rw2 vss__label3xt542 vss__label3xt541
+ 2.92339e+11
Rw3 vdd vdd__label2xt219 3.44856
Rw4 vdd__label2xt14 vdd__label2xt219 0.00200012
Rw5 net_27_93_41_65 net_27_93_41_65__a_5586_8330t0 5.49621
Cw0 in__label0xn3 nd__w_5346_10006n38 5.725e-19
Cw1 out__label1xt5 vss__label3xt70 2.1675e-18
Rtie0 vss vssa 1m
Rlabel0 x net_5_18_37_76 1
Rfloat0 net_1_38_37_76 0 1e15
.ends tia_core
.subckt other a b
Rw0 a a__x 10
.ends other
