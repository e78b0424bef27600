* tia_cnb written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_cnb vdd iref
XCNB_1 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_2 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_3 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_4 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_5 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_6 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_7 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_8 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_9 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_10 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XCNB_11 vdd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
.ends tia_cnb
