* tia_cvb written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_cvb vss vb
XCVB_1 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_2 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_3 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_4 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_5 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_6 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_7 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_8 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_9 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_10 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_11 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_12 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_13 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_14 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_15 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_16 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_17 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_18 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_19 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_20 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_21 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_22 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_23 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_24 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_25 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_26 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_27 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_28 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_29 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_30 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_31 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_32 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_33 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_34 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_35 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_36 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_37 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_38 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_39 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_40 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_41 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_42 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_43 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
XCVB_44 vss vb vss vss sg13_lv_nmos w=20u l=1u ng=10
.ends tia_cvb
