One finger of sg13_lv_nmos in the extracted form at tt, L 0.13 um, VGS 0.6 V, VDS 0.4 V
* The test replaces FINGER with the parameters that Magic wrote for the first finger of the
* reference leaf, with its drain on the shared diffusion. Three copies each have one terminal
* ramped by 10 mV up and back down about the bias, as in charge.sp, and a fourth gives the
* current and gm at the bias.
.lib cornerMOSlv.lib mos_tt
.temp 27
Vgg ga 0 pwl(0 0.595 100p 0.595 200p 0.605 300p 0.605 400p 0.595 500p 0.595)
Vda da 0 dc 0.4
XA da ga 0 0 sg13_lv_nmos FINGER

Vgd gd 0 dc 0.6
Vdd dd 0 pwl(0 0.395 100p 0.395 200p 0.405 300p 0.405 400p 0.395 500p 0.395)
XD dd gd 0 0 sg13_lv_nmos FINGER

Vgs gs 0 dc 0.6
Vds ds 0 dc 0.4
Vss ss 0 pwl(0 -0.005 100p -0.005 200p 0.005 300p 0.005 400p -0.005 500p -0.005)
Vbs bs 0 dc 0
XS ds gs ss bs sg13_lv_nmos FINGER

Vg g 0 dc 0.6
Vd d 0 dc 0.4
XO d g 0 0 sg13_lv_nmos FINGER

.control
tran 0.1p 500p 0 0.1p
meas tran qgg_up integ i(vgg) from=100p to=200p
meas tran qgg_down integ i(vgg) from=300p to=400p
meas tran qgd_up integ i(vgd) from=100p to=200p
meas tran qgd_down integ i(vgd) from=300p to=400p
meas tran qdd_up integ i(vdd) from=100p to=200p
meas tran qdd_down integ i(vdd) from=300p to=400p
meas tran qbs_up integ i(vbs) from=100p to=200p
meas tran qbs_down integ i(vbs) from=300p to=400p
let cgg = -(qgg_up - qgg_down)/(2*0.01)
let cgd = (qgd_up - qgd_down)/(2*0.01)
let cdd = -(qdd_up - qdd_down)/(2*0.01)
let csb = (qbs_up - qbs_down)/(2*0.01)
echo cgg_f = $&cgg
echo cgd_f = $&cgd
echo cdd_f = $&cdd
echo csb_f = $&csb

op
let id = -i(vd)
echo id_a = $&id
dc vg 0.595 0.605 0.01
let gm = (i(vd)[0] - i(vd)[1])/0.01
echo gm_s = $&gm
.endc
.end
