* The cells of bench core
* tia_core
.subckt tia_core in out vdd vss vb iref
XL in out load
XB vb iref load
XS vdd vss sink
.ends tia_core
.subckt load a b
R1 a b 1k
.ends load
.subckt sink p n
I1 p n 3m
.ends sink
