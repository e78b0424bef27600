gm/ID sweep of sg13_lv_nmos at corner fast (ff, -40 C), L 2 um
* The extracted form: one finger of morgm_nmos_w4_l0p13_ng2 with its diffusions as Magic extracts them.
* Written by morgm gmid. Each VDS has three copies of the reference device, with the
* AC drive on the gate (A), the drain (B) or the source (C), and a source of its own
* in every terminal whose current is read.
.lib cornerMOSlv.lib mos_ff
.temp -40
Vgs g 0 dc 0

* VDS 0.1 V
Vd1 d1 0 dc 0.1
VgA1 gA1 g dc 0 ac 1
VdA1 dA1 0 dc 0.1
XA1 dA1 gA1 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB1 gB1 g dc 0
VdB1 dB1 0 dc 0.1 ac 1
XB1 dB1 gB1 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC1 gC1 g dc 0
VsC1 sC1 0 dc 0 ac 1
VbC1 bC1 0 dc 0
XC1 d1 gC1 sC1 bC1 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* VDS 0.2 V
Vd2 d2 0 dc 0.2
VgA2 gA2 g dc 0 ac 1
VdA2 dA2 0 dc 0.2
XA2 dA2 gA2 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB2 gB2 g dc 0
VdB2 dB2 0 dc 0.2 ac 1
XB2 dB2 gB2 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC2 gC2 g dc 0
VsC2 sC2 0 dc 0 ac 1
VbC2 bC2 0 dc 0
XC2 d2 gC2 sC2 bC2 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* VDS 0.3 V
Vd3 d3 0 dc 0.3
VgA3 gA3 g dc 0 ac 1
VdA3 dA3 0 dc 0.3
XA3 dA3 gA3 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB3 gB3 g dc 0
VdB3 dB3 0 dc 0.3 ac 1
XB3 dB3 gB3 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC3 gC3 g dc 0
VsC3 sC3 0 dc 0 ac 1
VbC3 bC3 0 dc 0
XC3 d3 gC3 sC3 bC3 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* VDS 0.4 V
Vd4 d4 0 dc 0.4
VgA4 gA4 g dc 0 ac 1
VdA4 dA4 0 dc 0.4
XA4 dA4 gA4 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB4 gB4 g dc 0
VdB4 dB4 0 dc 0.4 ac 1
XB4 dB4 gB4 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC4 gC4 g dc 0
VsC4 sC4 0 dc 0 ac 1
VbC4 bC4 0 dc 0
XC4 d4 gC4 sC4 bC4 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* VDS 0.5 V
Vd5 d5 0 dc 0.5
VgA5 gA5 g dc 0 ac 1
VdA5 dA5 0 dc 0.5
XA5 dA5 gA5 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB5 gB5 g dc 0
VdB5 dB5 0 dc 0.5 ac 1
XB5 dB5 gB5 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC5 gC5 g dc 0
VsC5 sC5 0 dc 0 ac 1
VbC5 bC5 0 dc 0
XC5 d5 gC5 sC5 bC5 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* VDS 0.6 V
Vd6 d6 0 dc 0.6
VgA6 gA6 g dc 0 ac 1
VdA6 dA6 0 dc 0.6
XA6 dA6 gA6 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgB6 gB6 g dc 0
VdB6 dB6 0 dc 0.6 ac 1
XB6 dB6 gB6 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
VgC6 gC6 g dc 0
VsC6 sC6 0 dc 0 ac 1
VbC6 bC6 0 dc 0
XC6 d6 gC6 sC6 bC6 sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

.control
set filetype=ascii
set appendwrite
save @n.xa1.nsg13_lv_nmos[vgs] @n.xa1.nsg13_lv_nmos[vds] @n.xa1.nsg13_lv_nmos[ids] @n.xa1.nsg13_lv_nmos[gm] @n.xa1.nsg13_lv_nmos[gds] @n.xa1.nsg13_lv_nmos[vth] @n.xa1.nsg13_lv_nmos[vdss] @n.xa1.nsg13_lv_nmos[sid] @n.xa1.nsg13_lv_nmos[rg]
save i(vga1) i(vda1) i(vgb1) i(vdb1) i(vgc1) i(vbc1)
save @n.xa2.nsg13_lv_nmos[vgs] @n.xa2.nsg13_lv_nmos[vds] @n.xa2.nsg13_lv_nmos[ids] @n.xa2.nsg13_lv_nmos[gm] @n.xa2.nsg13_lv_nmos[gds] @n.xa2.nsg13_lv_nmos[vth] @n.xa2.nsg13_lv_nmos[vdss] @n.xa2.nsg13_lv_nmos[sid] @n.xa2.nsg13_lv_nmos[rg]
save i(vga2) i(vda2) i(vgb2) i(vdb2) i(vgc2) i(vbc2)
save @n.xa3.nsg13_lv_nmos[vgs] @n.xa3.nsg13_lv_nmos[vds] @n.xa3.nsg13_lv_nmos[ids] @n.xa3.nsg13_lv_nmos[gm] @n.xa3.nsg13_lv_nmos[gds] @n.xa3.nsg13_lv_nmos[vth] @n.xa3.nsg13_lv_nmos[vdss] @n.xa3.nsg13_lv_nmos[sid] @n.xa3.nsg13_lv_nmos[rg]
save i(vga3) i(vda3) i(vgb3) i(vdb3) i(vgc3) i(vbc3)
save @n.xa4.nsg13_lv_nmos[vgs] @n.xa4.nsg13_lv_nmos[vds] @n.xa4.nsg13_lv_nmos[ids] @n.xa4.nsg13_lv_nmos[gm] @n.xa4.nsg13_lv_nmos[gds] @n.xa4.nsg13_lv_nmos[vth] @n.xa4.nsg13_lv_nmos[vdss] @n.xa4.nsg13_lv_nmos[sid] @n.xa4.nsg13_lv_nmos[rg]
save i(vga4) i(vda4) i(vgb4) i(vdb4) i(vgc4) i(vbc4)
save @n.xa5.nsg13_lv_nmos[vgs] @n.xa5.nsg13_lv_nmos[vds] @n.xa5.nsg13_lv_nmos[ids] @n.xa5.nsg13_lv_nmos[gm] @n.xa5.nsg13_lv_nmos[gds] @n.xa5.nsg13_lv_nmos[vth] @n.xa5.nsg13_lv_nmos[vdss] @n.xa5.nsg13_lv_nmos[sid] @n.xa5.nsg13_lv_nmos[rg]
save i(vga5) i(vda5) i(vgb5) i(vdb5) i(vgc5) i(vbc5)
save @n.xa6.nsg13_lv_nmos[vgs] @n.xa6.nsg13_lv_nmos[vds] @n.xa6.nsg13_lv_nmos[ids] @n.xa6.nsg13_lv_nmos[gm] @n.xa6.nsg13_lv_nmos[gds] @n.xa6.nsg13_lv_nmos[vth] @n.xa6.nsg13_lv_nmos[vdss] @n.xa6.nsg13_lv_nmos[sid] @n.xa6.nsg13_lv_nmos[rg]
save i(vga6) i(vda6) i(vgb6) i(vdb6) i(vgc6) i(vbc6)
let k = 0
while k < 121
  let vgate = 1*k*0.01
  alter vgs dc = $&vgate
  ac lin 1 1e8 1e8
  write gmid.raw
  destroy
  let k = k + 1
end
.endc
.end
