# DVFS profiles: steps of the supply, each a duration and a level, after fresh devices. Each
# profile names its row of config/workloads.csv, whose two Table I shifts anchor the stress
# prefactor of each class at 1.2 V, and the level that every input holds while the devices
# age. Every step after the first starts a guard-band point: the worst case right after a
# step down, the best case right after a step up. checked_step names the point whose ring is
# run a second time with gate sources placed from the profile's shifts.

# the devices' rated supply; no step may go above it
rated_vdd = 1.8

# Two short cycles between the two corner supplies. Each 100 s at 1.2 V recovers the shift
# of the 1000 s before it to a fifth, well inside the 1e4 s at which recovery ends.
[profile.cycle]
workload = "w98"
stress_level = 0
checked_step = 3

[[profile.cycle.step]]
duration_s = 1000.0
vdd = 1.8

[[profile.cycle.step]]
duration_s = 100.0
vdd = 1.2

[[profile.cycle.step]]
duration_s = 1000.0
vdd = 1.8

[[profile.cycle.step]]
duration_s = 100.0
vdd = 1.2

# A part aged as the Table I corners are, then 1e5 s at 1.8 V, ten seconds at 1.2 V and 1e5 s
# at 1.8 V again.
[profile.field]
workload = "w98"
stress_level = 0
checked_step = 4

[[profile.field.step]]
duration_s = 157788000.0        # five years of 365.25 days
vdd = 1.2

[[profile.field.step]]
duration_s = 1e5
vdd = 1.8

[[profile.field.step]]
duration_s = 10.0
vdd = 1.2

[[profile.field.step]]
duration_s = 1e5
vdd = 1.8
