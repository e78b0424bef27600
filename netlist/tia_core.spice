* tia_core written by morgm netlist from build/design/tia.toml
.subckt tia_core in out vdd vss vb iref
* INPUT STAGE
XM1_1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_2 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_3 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_4 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_5 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_6 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_7 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_8 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_9 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_10 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_11 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1_12 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XRD1_1 vdd rd1_1 vss rppd w=1.7u l=7.3u
XRD1_2 x rd1_1 vss rppd w=1.7u l=7.3u
* PAIR AND LOAD
XM2_1 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_2 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_3 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM2_4 vss x t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_1 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_2 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_3 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XM3_4 out vb t t sg13_lv_pmos w=10u l=0.13u ng=5
XRD2_1 out vss vss rppd w=1.8u l=7.65u
* FEEDBACK
XRF_1 out in vss rppd w=1u l=2.35u
XCF in out cap_cmim w=10u l=10u
* TAIL MIRROR AND DECOUPLING
XM4_1 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_2 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_3 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_4 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_5 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_6 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_7 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XM4_8 t iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMREF_1 nd iref vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMR_1 iref vb nd nd sg13_lv_pmos w=10u l=0.13u ng=5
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
* LOAD OF THE NEXT STAGE
XML_1 vdd out vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends tia_core
