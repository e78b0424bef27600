* tia_pair written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_pair vss x t out vb
XM2_1 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_2 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_3 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_4 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_1 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_2 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_3 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_4 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
.ends tia_pair
