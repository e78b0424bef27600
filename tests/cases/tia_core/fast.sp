tia_core schematic at corner fast (ff, -40 C, 1.26 V) against morgm's prediction
* Written by morgm size. vb and Iref are ideal sources, Iref at the bandgap's predicted value.
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.temp -40

* tia_core written by morgm netlist from build/pass1/design.toml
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
XRD1_1 vdd rd1_1 vss rppd w=2.4u l=7.15u
XRD1_2 x rd1_1 vss rppd w=2.4u l=7.15u
* PAIR AND LOAD
XM2_1 vss x t t sg13_lv_pmos w=16u l=0.13u ng=8
XM2_2 vss x t t sg13_lv_pmos w=16u l=0.13u ng=8
XM2_3 vss x t t sg13_lv_pmos w=16u l=0.13u ng=8
XM2_4 vss x t t sg13_lv_pmos w=16u l=0.13u ng=8
XM3_1 out vb t t sg13_lv_pmos w=16u l=0.13u ng=8
XM3_2 out vb t t sg13_lv_pmos w=16u l=0.13u ng=8
XM3_3 out vb t t sg13_lv_pmos w=16u l=0.13u ng=8
XM3_4 out vb t t sg13_lv_pmos w=16u l=0.13u ng=8
XRD2_1 out rd2_1 vss rppd w=2.4u l=3.89u
XRD2_2 vss rd2_1 vss rppd w=2.4u l=3.89u
* FEEDBACK
XRF_1 out in vss rppd w=1u l=2.55u
XCF in out cap_cmim w=8.5u l=8.5u
* TAIL MIRROR AND DECOUPLING
XM4_1 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_2 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_3 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_4 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_5 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_6 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_7 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XM4_8 t iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMREF_1 nd iref vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMR_1 iref vb nd nd sg13_lv_pmos w=16u l=0.13u ng=8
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
* LOAD OF THE NEXT STAGE
XML_1 vdd out vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends tia_core

Xdut in out vdd 0 vb iref tia_core
Vdd vdd 0 dc 1.26
Vvb vb 0 dc 0.24
Iref iref 0 dc 185.0400u
Iin 0 in dc 0 ac 1
Cin in 0 50f
* WIRING ALLOWANCE AND WELLS
Cwin in 0 10f
Cwx xdut.x 0 10f
Cwout out 0 10f
Cwt xdut.t 0 15f
Xpairwell xdut.t 0 ddnwpsub w=16.260u l=24.840u
Xreplicawell xdut.nd 0 ddnwpsub w=6.720u l=11.150u

.control
set filetype=ascii
op
let idd_ma = -i(vdd)*1e3
let vout_v = v(out)
let iss_ma = 8*@n.xdut.xm4_1.nsg13_lv_pmos[ids]*1e3
print idd_ma vout_v iss_ma
ac dec 50 1000000 100000000000
write ac.raw v(out)
noise v(out) Iin dec 50 100000000 100000000000
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
