RC low-pass, two AC runs appended into one ASCII raw file for the raw reader tests
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
set filetype=ascii
set appendwrite
ac lin 1 1e8 1e8
write two_plots.raw v(b) i(v1)
alter r1 2k
ac lin 1 1e8 1e8
write two_plots.raw v(b) i(v1)
.endc
.end
