Drain current noise of one sg13_lv_nmos at tt, L 0.13 um, VGS 0.6 V, VDS 0.4 V
* The drain current is copied onto nout through 1 ohm, so the output noise in V^2/Hz
* equals the drain noise current in A^2/Hz. At 10 GHz the flicker noise is negligible.
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 dc 0.6 ac 1
Vd d 0 dc 0.4
X1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Hcopy nout 0 Vd 1
Rload nout 0 1e12

.control
noise v(nout) vg dec 1 10g 10g
setplot noise1
let sid = onoise_spectrum^2
echo sid_a2_per_hz = $&sid
.endc
.end
