tia ac testbench: transimpedance, bandwidth and peaking with 50 fF at in
* Iin and Cin are the photodiode and pad of The Design of a Transimpedance Amplifier. The
* pair's n-well on t and the well of MR on nd carry a junction that neither sg13_lv_pmos nor
* Magic's extraction holds, so the kit's ddnwpsub is added with the wells' sizes from the
* design include. Its capacitance at the operating point is printed to show where it lands.
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Cin in 0 50f
Xdut in out vdd 0 tia
Xpairwell xdut.xcore.t 0 ddnwpsub w={pair_well_w} l={pair_well_l}
Xreplicawell xdut.xcore.nd 0 ddnwpsub w={replica_well_w} l={replica_well_l}

.control
set filetype=ascii
op
let pair_well_ff = (@d.xpairwell.douter[cd] + @d.xpairwell.douteredge0[cd] + @d.xpairwell.doutcapcorner[cd] + @d.xpairwell.doutcaparea[cd])*1e15
let replica_well_ff = (@d.xreplicawell.douter[cd] + @d.xreplicawell.douteredge0[cd] + @d.xreplicawell.doutcapcorner[cd] + @d.xreplicawell.doutcaparea[cd])*1e15
let t_v = v(xdut.xcore.t)
let nd_v = v(xdut.xcore.nd)
echo "pair_well_ff = $&pair_well_ff"
echo "replica_well_ff = $&replica_well_ff"
echo "t_v = $&t_v"
echo "nd_v = $&nd_v"

ac dec 50 1meg 100g
write ac.raw v(out)
.endc
.end
