tia_core small-signal network with a series resistance on x and on M1's source, from the model's element values
* Every device is its linear model at one operating point: gm, gds and the gate and drain rows of
* its capacitance matrix, the source row by charge conservation, the bulk on the source. values.inc
* holds the model's values; Rx joins M1's drain (x1) to M2's gate (x2), and Rs M1's source (s1) to
* vss. vdd and vss are AC ground. The runs have Rx alone, Rs alone, and neither.
.include values.inc

* CURRENT INTO r OF j omega value v(c)
.subckt tcap r c value=0
E1 u 0 c 0 1
V1 u w 0
C1 w 0 {abs(value) + 1e-30}
F1 r 0 V1 {sgn(value)}
.ends

.subckt lnmos d g s gm=0 gds=1e-12 cgg=0 cgd=0 cdg=0 cdd=0
Gm d s g s {gm}
Rds d s {1/gds}
Cgg g 0 {cgg}
Cdd d 0 {cdd}
Css s 0 {cgg - cgd + cdd - cdg}
Xgd g d tcap value={-cgd}
Xgs g s tcap value={-(cgg - cgd)}
Xdg d g tcap value={-cdg}
Xds d s tcap value={-(cdd - cdg)}
Xsg s g tcap value={-(cgg - cdg)}
Xsd s d tcap value={-(cdd - cgd)}
.ends

.subckt lpmos d g s gm=0 gds=1e-12 cgg=0 cgd=0 cdg=0 cdd=0
Gm s d s g {gm}
Rds d s {1/gds}
Cgg g 0 {cgg}
Cdd d 0 {cdd}
Css s 0 {cgg - cgd + cdd - cdg}
Xgd g d tcap value={-cgd}
Xgs g s tcap value={-(cgg - cgd)}
Xdg d g tcap value={-cdg}
Xds d s tcap value={-(cdd - cdg)}
Xsg s g tcap value={-(cgg - cdg)}
Xsd s d tcap value={-(cdd - cgd)}
.ends

* BENCH AND WIRING
Iin 0 in dc 0 ac 1
Cin in 0 {cin}
Cwin in 0 {wire_in}
Cwx1 x1 0 {wire_x / 2}
Cwx2 x2 0 {wire_x / 2}
Cwout out 0 {wire_out}
Cwt t 0 {wire_t}
Rvb vb 0 {vb_source}

* DEVICES
XM1 x1 in s1 lnmos gm={m1_gm} gds={m1_gds} cgg={m1_cgg} cgd={m1_cgd} cdg={m1_cdg} cdd={m1_cdd}
XM2 0 x2 t lpmos gm={m2_gm} gds={m2_gds} cgg={m2_cgg} cgd={m2_cgd} cdg={m2_cdg} cdd={m2_cdd}
XM3 out vb t lpmos gm={m3_gm} gds={m3_gds} cgg={m3_cgg} cgd={m3_cgd} cdg={m3_cdg} cdd={m3_cdd}
XM4 t nb 0 lpmos gm={m4_gm} gds={m4_gds} cgg={m4_cgg} cgd={m4_cgd} cdg={m4_cdg} cdd={m4_cdd}
XMREF nd nb 0 lpmos gm={mref_gm} gds={mref_gds} cgg={mref_cgg} cgd={mref_cgd} cdg={mref_cdg} cdd={mref_cdd}
XMR nb vb nd lpmos gm={mr_gm} gds={mr_gds} cgg={mr_cgg} cgd={mr_cgd} cdg={mr_cdg} cdd={mr_cdd}
XML 0 out 0 lnmos gm={ml_gm} gds={ml_gds} cgg={ml_cgg} cgd={ml_cgd} cdg={ml_cdg} cdd={ml_cdd}
RD1 x1 0 {rd1}
CRD1 x1 0 {rd1_end}
RD2 out 0 {rd2}
CRD2 out 0 {rd2_end}
RF out in {rf}
CRFout out 0 {rf_end}
CRFin in 0 {rf_end}
CF out in {cf}
CVB vb 0 {cvb}
CNB nb 0 {cnb}
Cwellt t 0 {well_t}
Cwellnd nd 0 {well_nd}
Rx x1 x2 100
Rs s1 0 5

.control
set filetype=ascii
alter Rs = 1e-3
ac dec 50 1meg 100g
write with_rx.raw v(out)
alter Rx = 1e-3
alter Rs = 5
ac dec 50 1meg 100g
write with_rs.raw v(out)
alter Rs = 1e-3
ac dec 50 1meg 100g
write without_r.raw v(out)
.endc
.end
