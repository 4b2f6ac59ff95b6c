description = "Band 0 with fine driven to its inward rail (most capacitance) by a faster ring, which must search again and lock on band 1, not fail"
divide = 16
duration_us = 16
seed = 10

# The curve is placed so that the search picks band 0 with fine near 92. A drift of 12%
# in standby moves the code that 4.0 GHz needs just past a rail. Wake then acquires from the held
# codes and drives fine onto the rail, or searches again when its count reads more than the
# fine range left.
[band_curve]
place_band = 0
place_fine = 92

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
drift_pct = 12

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
fail = false
locked = true
band = 1
state = "TRACK"
