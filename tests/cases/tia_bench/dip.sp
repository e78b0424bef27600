A response that dips to -3.2 dB before it peaks, for the ac post step's dip_db
* A first-order low-pass at 2.5 GHz plus 0.8249 times a band-pass at 4 GHz with Q 2. At 50
* points a decade the lowest sampled point before the peak lies at -3.200 dB (2.51 GHz) and the
* peak at +1.670 dB (4.17 GHz), as the same sum gives when evaluated numerically on the same frequencies.
Iin 0 a dc 0 ac 1
Ra a 0 1k
E1 b 0 a 0 1
Rlp b lp 1k
Clp lp 0 63.662f
L1 b m 7.9577n
C1 m n 198.94f
R1 n 0 100
Bout out 0 V=v(lp)+0.8249*v(n)

.control
set filetype=ascii
ac dec 50 1meg 100g
write ac.raw v(out)
.endc
.end
