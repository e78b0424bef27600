bandgap start-up testbench: from the low state, after a 100 us ramp and after a 1 us ramp
* The first run holds the mirror gate at vdd for the operating point (.ic without uic), so
* the core starts from its low state at full supply. The ramps start from zero with no hold.
* Gear integration and a tighter reltol: with the defaults the step collapsed on the replica
* npn13G2 in the low-state run of some mismatch samples.
.options method=gear reltol=1e-4
.param supply_start={vdd} ramp=1n gate_start={vdd}
Vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})
Vnb nb 0 {vdd-0.53}
Vsense nb iref 0
X1 vdd 0 vb iref bandgap
.ic v(x1.g)={gate_start}

.control
set wr_vecnames
set wr_singlescale
tran 10n 30u
let vb = v(vb)
let iref = i(vsense)
wrdata low.txt vdd vb iref

alterparam supply_start=0
alterparam gate_start=0
alterparam ramp=100u
reset
tran 20n 130u
let vb = v(vb)
let iref = i(vsense)
wrdata ramp_100us.txt vdd vb iref

alterparam ramp=1u
reset
tran 10n 31u
let vb = v(vb)
let iref = i(vsense)
wrdata ramp_1us.txt vdd vb iref
.endc
.end
