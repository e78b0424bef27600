tia_core testbench: the extracted core driven as the specification's bench drives the block
* Iin and Cin as in the ac testbench of tia. vb and Iref come from ideal sources at the
* bandgap's predicted values, Iref at the corner's own. The three corners of the specification
* have distinct supplies, so the supply picks the corner's Iref. The wells' junctions on t and
* nd are added as in every testbench, because the extraction holds none. The op's node voltages go
* to op.raw, from which the post step takes the drop on the pieces of vdd and vss (rail_drop_mv).
.param iref_core = {vdd < 1.17 ? iref_design_slow : vdd > 1.23 ? iref_design_fast : iref_design_tt}
Vdd vdd 0 {vdd}
Vvb vb 0 {vb_design}
Iref iref 0 {iref_core}
Iin 0 in dc 0 ac 1
Cin in 0 50f
Xdut in out vdd 0 vb iref tia_core
Xpairwell xdut.t 0 ddnwpsub w={pair_well_w} l={pair_well_l}
Xreplicawell xdut.nd 0 ddnwpsub w={replica_well_w} l={replica_well_l}

.control
set filetype=ascii
op
write op.raw
let idd_ma = -i(vdd)*1e3
let t_v = v(xdut.t)
echo "idd_ma = $&idd_ma"
echo "t_v = $&t_v"

ac dec 50 1meg 100g
write ac.raw v(out)
noise v(out) Iin dec 50 100meg 100g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
