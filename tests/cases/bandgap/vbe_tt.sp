npn13G2 VBE over temperature at corner tt (tt, 27 C, 1.2 V)
* Written by morgm size. Q1 as 2 units and Q2 as 16 each carry a PTAT current of 5 uA
* at 27 C. The start-up replica QS carries the current of its own bias device at this
* corner's supply.
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
BQ 0 a I = 4.9999999999999996e-6*(temper+273.15)/300.15
XQ1_1 a a 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_2 a a 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
BQ2 0 c I = 4.9999999999999996e-6*(temper+273.15)/300.15
XQ2_1 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_2 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_3 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_4 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_5 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_6 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_7 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_8 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_9 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_10 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_11 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_12 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_13 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_14 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_15 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_16 c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
Vdd vdd 0 1.2
XMS0 s 0 vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XQS s s 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
.control
set filetype=ascii
dc temp -40 75 1
write vbe.raw v(a) v(c) v(s) i(vdd)
.endc
.end
