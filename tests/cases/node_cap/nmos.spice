* One kit nMOS for a gate capacitance
.subckt nmos_unit d g s b
XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends nmos_unit
