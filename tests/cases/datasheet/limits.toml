[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
res = "high"
cap = "high"
vdd = 5.0
temp = 125

[[spec]]
name = "gain_error"
figure = "static.gain_error_pct"
min = -5.0
max = 5.0
unit = "%"
about = "slope of VOUTP - VOUTN against equation (1) after offset removal"

[[spec]]
name = "nonlinearity"
figure = "static.nonlinearity_pct"
max = 1.0
unit = "% FS"
about = "largest deviation of VOUTP - VOUTN from its best-fit line"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 250.0
unit = "ns"
about = "from Hold release until VOUTP - VOUTN stays within 1% of full scale"

[[spec]]
name = "pedestal_mismatch"
figure = "pedestal.pedestal_mv"
max = 5.0
unit = "mV"
samples = 3
about = "the pedestal over 3 mismatch samples at the typical corner"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -10.0
max = 10.0
unit = "mV"
samples = 3
statistic = "3sigma"
stretch = true
about = "(VOUTP - VOUTN) - (VA - VB) at mid-range over 3 mismatch samples"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 15000.0
unit = "um2"
stretch = true
about = "bounding box of the block layout"
