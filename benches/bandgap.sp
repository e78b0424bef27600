bandgap testbench: operating point, supply and temperature sweeps both ways
* The iref pin is held near the TIA's node nb (vdd less the VSG of MREF). The post step
* compares Vb and Iref with the design values and reduces the sweeps to the figures.
Vdd vdd 0 {vdd}
Vnb nb 0 {vdd-0.53}
Vsense nb iref 0
X1 vdd 0 vb iref bandgap

.control
set wr_vecnames
set wr_singlescale
op
let iref_ua = i(vsense)*1e6
echo "vb_v = $&v(vb)"
echo "iref_ua = $&iref_ua"

* SUPPLY, UP AND DOWN
dc vdd 1.14 1.26 0.005
let vb = v(vb)
let vce_q1 = v(x1.a)
let vce_q2 = v(x1.c)
let vce_qs = v(x1.s)
wrdata supply_up.txt vb vce_q1 vce_q2 vce_qs
dc vdd 1.26 1.14 -0.005
let vb = v(vb)
let vce_q1 = v(x1.a)
let vce_q2 = v(x1.c)
let vce_qs = v(x1.s)
wrdata supply_down.txt vb vce_q1 vce_q2 vce_qs

* TEMPERATURE, UP AND DOWN
dc temp -40 75 1
let vb = v(vb)
let vce_q1 = v(x1.a)
let vce_q2 = v(x1.c)
let vce_qs = v(x1.s)
wrdata temp_up.txt vb vce_q1 vce_q2 vce_qs
dc temp 75 -40 -1
let vb = v(vb)
let vce_q1 = v(x1.a)
let vce_q2 = v(x1.c)
let vce_qs = v(x1.s)
wrdata temp_down.txt vb vce_q1 vce_q2 vce_qs
.endc
.end
