Direct operating point of one sg13_lv_nmos at tt, L 0.13 um, VGS 0.6 V, VDS 0.4 V
* The reference device of the gm/ID tables on its own. gm and gds are taken as
* differences of the drain current over 10 mV steps, not from the model's own values.
* cgg_model_f is the model's operating-point gate capacitance, which leaves out the
* overlap and fringe capacitances that the table's AC admittance holds.
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 dc 0.6
Vd d 0 dc 0.4
X1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
op
let id = -i(vd)
let vth = @n.x1.nsg13_lv_nmos[vth]
let cgg_model = @n.x1.nsg13_lv_nmos[cgg]
echo id_a = $&id
echo vth_v = $&vth
echo cgg_model_f = $&cgg_model

dc vg 0.595 0.605 0.01
let gm = (i(vd)[0] - i(vd)[1])/0.01
echo gm_s = $&gm

dc vd 0.395 0.405 0.01
let gds = (i(vd)[0] - i(vd)[1])/0.01
echo gds_s = $&gds
.endc
.end
