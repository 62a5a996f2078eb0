[[corner]]
name = "slow_cold"
process = "ss"
vdd 1.08
temp = -40
params = {ibias_scale = 0.9}
