* tia written by morgm netlist from build/design/tia.toml
.subckt tia in out vdd vss
Xcore in out vdd vss vb iref tia_core
Xbandgap vdd vss vb iref bandgap
.ends tia
