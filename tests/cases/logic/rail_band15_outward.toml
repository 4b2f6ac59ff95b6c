description = "Band 15 with fine driven to its outward rail (most capacitance) by a faster ring, which must raise fail"
divide = 16
duration_us = 16
seed = 7

# The curve is placed so that the search picks band 15 with fine near 90. A drift of 3.5%
# in standby moves the code that 4.0 GHz needs just past a rail. Wake then acquires from the held
# codes and drives fine onto the rail, or searches again when its count reads more than the
# fine range left.
[band_curve]
place_band = 15
place_fine = 90

[parameters]
drift_per_c = -1e-3

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 2
write = { register = "CTRL", value = 2 }
name = "standby"

[[events]]
after_us = 0.2
drift_pct = 3.5

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
fail = true
locked = false
state = "FAIL"
