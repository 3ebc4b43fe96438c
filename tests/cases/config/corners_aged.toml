[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.2
temp = 25
axes = "1v20"

[[corner]]
name = "tt_025C_1v20_5y_w98_in0"
process = "tt"
vdd = 1.2
temp = 25
axes = "1v20"
workload = "w98"
stress_level = 0
