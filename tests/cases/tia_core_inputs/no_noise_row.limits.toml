# The specification's limits with the noise row taken out.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 75
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

# BINDING ROWS
[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 54
unit = "dBohm"
cell = "tia"
about = "low-frequency transimpedance from in to out, 50 fF at in"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 5
unit = "GHz"
cell = "tia"
about = "-3 dB bandwidth of the transimpedance"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.5
unit = "dB"
cell = "tia"
about = "peak of the transimpedance over its low-frequency value"

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 4
unit = "mA"
cell = "tia"
about = "current from vdd, bandgap and load device included"

[[spec]]
name = "output_dc"
figure = "op.vout_offset_mv"
min = -100
max = 100
unit = "mV"
cell = "tia"
samples = 40
about = "output DC level minus its design value, over 40 fixed-seed mismatch samples"

# STRETCH ROWS
[[spec]]
name = "eye_open"
figure = "eye.height_mv"
min = 0
unit = "mV"
cell = "tia"
stretch = true
about = "inner eye height at the best phase, 10 Gb/s PRBS7, 25 uA peak to peak at in"

[[spec]]
name = "transimpedance_1k"
figure = "ac.zt_dbohm"
min = 60
unit = "dBohm"
cell = "tia"
stretch = true
about = "transimpedance of 1 kOhm"

[[spec]]
name = "vref_tc"
figure = "bandgap.vb_tc_ppm"
max = 50
unit = "ppm/K"
cell = "bandgap"
stretch = true
about = "temperature coefficient of Vb, box method over -40 C to 75 C"

[[spec]]
name = "vref_line"
figure = "bandgap.vb_line_mv_per_v"
max = 5
unit = "mV/V"
cell = "bandgap"
stretch = true
about = "change of Vb over a supply of 1.14 V to 1.26 V, per volt"
