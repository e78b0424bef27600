* A core for the tiler's tests: a pair in common centroid, a chain of four rppd segments
* (896.6 ohm), units of two widths for rows of unequal length, and eight units around one for a
* folded centre.
.subckt case_core a b c g t p n vss w d e
XMA_1 a g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMA_2 a g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMA_3 a g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMA_4 a g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMB_1 b g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMB_2 b g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMB_3 b g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMB_4 b g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMC_1 c g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMC_2 c g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMC_3 c g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMC_4 c g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMW_1 w g t t sg13_lv_pmos w=8u l=0.13u ng=4
XMW_2 w g t t sg13_lv_pmos w=8u l=0.13u ng=4
XMW_3 w g t t sg13_lv_pmos w=8u l=0.13u ng=4
XMW_4 w g t t sg13_lv_pmos w=8u l=0.13u ng=4
XMD_1 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_2 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_3 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_4 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_5 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_6 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_7 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XMD_8 d g t t sg13_lv_pmos w=2u l=0.13u ng=1
XME_1 e g t t sg13_lv_pmos w=2u l=0.13u ng=1
XRS_1 p rs_1 vss rppd w=1u l=0.6u
XRS_2 rs_2 rs_1 vss rppd w=1u l=0.6u
XRS_3 rs_2 rs_3 vss rppd w=1u l=0.6u
XRS_4 n rs_3 vss rppd w=1u l=0.6u
.ends case_core
