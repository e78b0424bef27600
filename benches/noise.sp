tia noise testbench: input-referred noise density by integrate-and-divide
* The post step integrates the output noise from 100 MHz to 100 GHz and divides it by Zt
* squared and pi/2 times the bandwidth of the ac run, both measured here.
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Cin in 0 50f
Xdut in out vdd 0 tia
Xpairwell xdut.xcore.t 0 ddnwpsub w={pair_well_w} l={pair_well_l}
Xreplicawell xdut.xcore.nd 0 ddnwpsub w={replica_well_w} l={replica_well_l}

.control
set filetype=ascii
ac dec 50 1meg 100g
write ac.raw v(out)
noise v(out) Iin dec 50 100meg 100g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
