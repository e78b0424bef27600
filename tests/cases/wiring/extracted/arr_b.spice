* hand-made extraction of arr_b: x 1.5 fF
.subckt arr_b x vss
C0 x__a vss 1.5f
.ends
