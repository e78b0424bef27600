.subckt arr_c out vss
XRD2_1 out rd2_1 vss rppd w=1u l=2u
.ends arr_c
