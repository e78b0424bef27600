* hand-made core
.subckt core in out vss
xa in x vss arr_a
xb x vss arr_b
xc out vss arr_c
.ends core
