* bandgap written by morgm netlist from build/design/tia.toml
.subckt bandgap vdd vss vb iref
* MIRROR
XMP1_1 a g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP1_2 a g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP2_1 b g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP2_2 b g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP3_1 vb g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP3_2 vb g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_1 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_2 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_3 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_4 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_5 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_6 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_7 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMP4_8 ng g vdd vdd sg13_lv_pmos w=12u l=2u ng=1
* CORE
XQ1_1 a a vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_2 a a vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_1 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_2 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_3 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_4 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_5 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_6 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_7 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_8 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_9 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_10 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_11 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_12 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_13 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_14 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_15 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_16 c c vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XR1_1 b r1_1 vss rppd w=0.5u l=10.7u
XR1_2 c r1_1 vss rppd w=0.5u l=10.7u
XR2A_1 a r2a_1 vss rppd w=0.5u l=18.28u
XR2A_2 r2a_2 r2a_1 vss rppd w=0.5u l=18.28u
XR2A_3 r2a_2 r2a_3 vss rppd w=0.5u l=18.28u
XR2A_4 r2a_4 r2a_3 vss rppd w=0.5u l=18.28u
XR2A_5 r2a_4 r2a_5 vss rppd w=0.5u l=18.28u
XR2A_6 r2a_6 r2a_5 vss rppd w=0.5u l=18.28u
XR2A_7 r2a_6 r2a_7 vss rppd w=0.5u l=18.28u
XR2A_8 vss r2a_7 vss rppd w=0.5u l=18.28u
XR2B_1 b r2b_1 vss rppd w=0.5u l=18.28u
XR2B_2 r2b_2 r2b_1 vss rppd w=0.5u l=18.28u
XR2B_3 r2b_2 r2b_3 vss rppd w=0.5u l=18.28u
XR2B_4 r2b_4 r2b_3 vss rppd w=0.5u l=18.28u
XR2B_5 r2b_4 r2b_5 vss rppd w=0.5u l=18.28u
XR2B_6 r2b_6 r2b_5 vss rppd w=0.5u l=18.28u
XR2B_7 r2b_6 r2b_7 vss rppd w=0.5u l=18.28u
XR2B_8 vss r2b_7 vss rppd w=0.5u l=18.28u
XR3_1 vb r3_1 vss rppd w=0.5u l=14.08u
XR3_2 vss r3_1 vss rppd w=0.5u l=14.08u
* AMPLIFIER
XMA_1 g a cs vss sg13_lv_nmos w=16u l=2u ng=4
XMB_1 d b cs vss sg13_lv_nmos w=16u l=2u ng=4
XML1_1 d d vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XML2_1 g d vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMT_1 cs ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XCC g vdd cap_cmim w=20u l=20u
* IREF SINK
XMN1_1 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN1_2 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN1_3 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN1_4 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_1 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_2 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_3 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_4 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_5 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_6 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_7 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2_8 iref ng vss vss sg13_lv_nmos w=4u l=2u ng=1
* START-UP
XMS0_1 s vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XMS5_1 ns vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XMS4_1 ns ns vss vss sg13_lv_nmos w=1u l=1u ng=1
XMS3_1 su ns vss vss sg13_lv_nmos w=1u l=1u ng=1
XMS1_1 dd a su vss sg13_lv_nmos w=4u l=1u ng=2
XMS2_1 p s su vss sg13_lv_nmos w=4u l=1u ng=2
XMS6_1 dd dd vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMS7_1 p dd vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSIP_1 q p vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMSIN_1 q p vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XMSP_1 g q vss vss sg13_lv_nmos w=0.3u l=2u ng=1
XQS_1 s s vss vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends bandgap
