Single-pole RC for the ac and noise post steps: Zt 1 kOhm, pole at 5 GHz, white 4kT/R
* C = 1/(2 pi 1k 5G). The analyses are those of benches/ac.sp and benches/noise.sp.
Iin 0 out dc 0 ac 1
R1 out 0 1k
C1 out 0 31.831f

.control
set filetype=ascii
ac dec 50 1meg 100g
write ac.raw v(out)
noise v(out) Iin dec 50 100meg 100g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
