.subckt arr_b x
+ vss
XRD1_1 x rd1_1 vss rppd w=1u l=2u
.ends arr_b
