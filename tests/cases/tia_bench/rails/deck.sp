Rail drop of an extracted-like tia_core: the core bench's op and its write of op.raw
* The test copies one of the netlists here into the run folder as cells.spice, where signoff
* writes the bench's cells, and the deck includes it from there.
Vdd vdd 0 1.2
Vvb vb 0 0.5
Rin in 0 1k
Rout out 0 1k
Riref iref 0 1k
Xdut in out vdd 0 vb iref tia_core
.include cells.spice

.control
set filetype=ascii
op
write op.raw
.endc
.end
