# hand limits for tests/sizing.test with a line that has no equals sign
kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias_scale = 1.0}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {ibias_scale = 0.9}   # a comment with "quotes" and # signs

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
params = {ibias_scale = 1.1}

[[spec]]
name = "dc_gain"
about = "Open-loop DC gain, # not a comment"
figure = "ac.gain_db"
min = 55
unit = "dB"

[[spec]]
name = "power"
figure = "ac.power_uw"
max 100
unit = "uW"

[[spec]]
name = "offset_yield"
figure = "offset.in_window"
min = 0.945
stretch = true

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
unit = "mV"
stretch = true
