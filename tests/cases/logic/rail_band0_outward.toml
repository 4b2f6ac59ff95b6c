description = "Band 0 with fine driven to its outward rail (least capacitance) by a ring slowing while it tracks, which must raise fail"
divide = 16
duration_us = 32
seed = 9

# The curve is placed so that the search picks band 0 with fine near 36. On band 0 a drift in standby
# that puts the code past the rail always reads as more than the fine range left, so wake searches
# instead. Here the ring slows by 13% over 20 us while tracking, about half the fastest slew of gear
# 1/64, and fine follows it onto the rail.
[band_curve]
place_band = 0
place_fine = 36

[parameters]
drift_per_c = -1e-3

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 2
drift_pct = -13
ramp_us = 20
name = "drift"

[expect]
fail = true
locked = false
state = "FAIL"
