Second-order low-pass for the ac post step: Zt 1 kOhm, fn 5 GHz, Q 1
* L C sets fn and Rs = sqrt(L/C)/Q. For Q = 1 the -3 dB point lies at 1.272 fn (6.360 GHz)
* and the peak at 20 log10(2/sqrt 3) = 1.249 dB, at 0.707 fn.
Iin 0 a dc 0 ac 1
Ra a 0 1k
E1 b 0 a 0 1
Rs b m 318.31
L1 m out 10.1321n
C1 out 0 100f

.control
set filetype=ascii
ac dec 50 1meg 100g
write ac.raw v(out)
.endc
.end
