Direct operating point of the tables' reference devices at tt, L 0.13 um, VGS 0.6 V, VDS 0.4 V
* The drain saturation voltage vdss that PSP reports for one sg13_lv_nmos and one
* sg13_lv_pmos on their own, the PMOS with gate and drain 0.6 V and 0.4 V below its source.
.lib cornerMOSlv.lib mos_tt
.temp 27
Vgn gn 0 dc 0.6
Vdn dn 0 dc 0.4
XN dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Vgp gp 0 dc -0.6
Vdp dp 0 dc -0.4
XP dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=2

.control
op
let nmos_vdss = @n.xn.nsg13_lv_nmos[vdss]
let pmos_vdss = @n.xp.nsg13_lv_pmos[vdss]
echo nmos_vdss_v = $&nmos_vdss
echo pmos_vdss_v = $&pmos_vdss
.endc
.end
