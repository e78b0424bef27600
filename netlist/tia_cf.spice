* tia_cf written by morgm netlist from build/netlist/tia_core.spice
.subckt tia_cf in out vss
XCF in out cap_cmim w=10u l=10u
.ends tia_cf
