* tia_feedback written by morgm netlist from layout/arrays.toml
.subckt tia_feedback out in vss
XRF_1 out rf_1 vss rppd w=1u l=0.6u
XRF_2 rf_2 rf_1 vss rppd w=1u l=0.6u
XRF_3 rf_2 rf_3 vss rppd w=1u l=0.6u
XRF_4 in rf_3 vss rppd w=1u l=0.6u
.ends tia_feedback
