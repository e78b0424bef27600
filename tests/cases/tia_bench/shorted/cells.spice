* The cells of bench core
* tia_core, extracted by Magic
.subckt tia_core in out vdd vss vb iref
Rdev out vss 1k
Rw0 out out__label1xt0 100
Cw0 out__label1xt0 vss__label3xt0 31.831f
Rw1 vss__label3xt0 vss 5
Rw2 vdd vdd__label2xt0 10
I1 vdd__label2xt0 vss__label3xt0 1m
Rin in vb 1k
Riref iref vss 1k
.ends tia_core
