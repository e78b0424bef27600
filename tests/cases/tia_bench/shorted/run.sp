Shorted wiring: a run folder of the core bench in small, with the analyses of benches/core_ac.sp
* Iin drives out, where tia_core holds 1k to vss and 31.831f to vss behind the wiring of out
* (100 Ohm) and of vss (5 Ohm): Z = 1k || (105 + 1/jwC), whose -3 dB point lies at
* 1/(2 pi C sqrt(1105^2 - 2 105^2)) = 4.566 GHz. With the wiring at 1 mOhm it is the pole of 1k
* and C, 5 GHz. 1 mA from vdd to vss through 10 and 5 Ohm of wiring drops 10 mV on vdd and 5 mV
* on vss.
Vdd vdd 0 1.2
Vvb vb 0 0.5
Riref iref 0 1k
Iin 0 out dc 0 ac 1
Xdut in out vdd 0 vb iref tia_core
.include cells.spice

.control
set filetype=ascii
op
write op.raw
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
ac dec 50 1meg 100g
write ac.raw v(out)
noise v(out) Iin dec 50 100meg 100g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
