tia operating point testbench: supply current, output level and headroom
* Headroom is VDS less the model's own saturation voltage vdss, for the first unit of every
* MOS device of the core. CVB and CNB are capacitors and are left out.
Vdd vdd 0 {vdd}
Iin 0 in dc 0
Cin in 0 50f
Xdut in out vdd 0 tia
Xpairwell xdut.xcore.t 0 ddnwpsub w={pair_well_w} l={pair_well_l}
Xreplicawell xdut.xcore.nd 0 ddnwpsub w={replica_well_w} l={replica_well_l}

.control
op
let idd_ma = -i(vdd)*1e3
let vout_v = v(out)
echo "idd_ma = $&idd_ma"
echo "vout_v = $&vout_v"

* HEADROOM
let headroom_m1_mv = (@n.xdut.xcore.xm1_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1_1.nsg13_lv_nmos[vdss])*1e3
let headroom_m2_mv = (@n.xdut.xcore.xm2_1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xm2_1.nsg13_lv_pmos[vdss])*1e3
let headroom_m3_mv = (@n.xdut.xcore.xm3_1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xm3_1.nsg13_lv_pmos[vdss])*1e3
let headroom_m4_mv = (@n.xdut.xcore.xm4_1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xm4_1.nsg13_lv_pmos[vdss])*1e3
let headroom_mref_mv = (@n.xdut.xcore.xmref_1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmref_1.nsg13_lv_pmos[vdss])*1e3
let headroom_mr_mv = (@n.xdut.xcore.xmr_1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmr_1.nsg13_lv_pmos[vdss])*1e3
let headroom_ml_mv = (@n.xdut.xcore.xml_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xml_1.nsg13_lv_nmos[vdss])*1e3
echo "headroom_m1_mv = $&headroom_m1_mv"
echo "headroom_m2_mv = $&headroom_m2_mv"
echo "headroom_m3_mv = $&headroom_m3_mv"
echo "headroom_m4_mv = $&headroom_m4_mv"
echo "headroom_mref_mv = $&headroom_mref_mv"
echo "headroom_mr_mv = $&headroom_mr_mv"
echo "headroom_ml_mv = $&headroom_ml_mv"
.endc
.end
