* The cells of bench core
* tia_core, extracted by Magic
* 2 mA from vdd through 10 + 5 Ohm to vdd__label2xn1 (30 mV), 1 mA through 4 Ohm to
* vdd__label2xt2 (4 mV); both return through 6 Ohm from vss__label3xt0 to vss (3 mA, 18 mV).
* The worst piece is vdd__label2xn1, 30 mV, and vss's is 18 mV.
.subckt tia_core in out vdd vss vb iref
Rw0 vdd vdd__label2xt0 10
Rw1 vdd__label2xt0 vdd__label2xn1 5
Rw2 vdd vdd__label2xt2 4
I1 vdd__label2xn1 vss__label3xt0 2m
I2 vdd__label2xt2 vss__label3xt0 1m
Rw3 vss__label3xt0 vss 6
Rfloat0 net_1_2_3_4 0 1e15
Cw0 net_1_2_3_4 vss__label3xt0 1f
Rload in out 1k
Rbias vb iref 1k
.ends tia_core
