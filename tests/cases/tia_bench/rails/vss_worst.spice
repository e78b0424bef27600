* The cells of bench core
* tia_core, extracted by Magic
* 1 mA from vdd through 10 Ohm to vdd__label2xt0 (10 mV), and 2 mA from vdd through 3 Ohm to
* vdd__label2xn1 (6 mV). Both return through vss__label3xt0 and 4 Ohm to vss__label3xn1 (3 mA,
* 12 mV), then 2 mA of them through 20 Ohm more to vss (the other 1 mA leaves vss__label3xn1
* straight to vss through I3): vss__label3xn1 lies 40 mV and vss__label3xt0 52 mV from vss.
* The worst piece is vss__label3xt0, 52 mV, and vdd's is 10 mV.
.subckt tia_core in out vdd vss vb iref
Rw0 vdd vdd__label2xt0 10
Rw1 vdd vdd__label2xn1 3
I1 vdd__label2xt0 vss__label3xt0 1m
I2 vdd__label2xn1 vss__label3xt0 2m
Rw2 vss__label3xt0 vss__label3xn1 4
Rw3 vss__label3xn1 vss 20
I3 vss__label3xn1 vss 1m
Rload in out 1k
Rbias vb iref 1k
.ends tia_core
