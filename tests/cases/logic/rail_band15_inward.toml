description = "Band 15 with fine driven to its inward rail (least capacitance) by a slower ring, which must search again and lock on band 14, not fail"
divide = 16
duration_us = 16
seed = 8

# The curve is placed so that the search picks band 15 with fine near 40. A drift of -4%
# in standby moves the code that 4.0 GHz needs just past a rail. Wake then acquires from the held
# codes and drives fine onto the rail, or searches again when its count reads more than the
# fine range left.
[band_curve]
place_band = 15
place_fine = 40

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
drift_pct = -4

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
fail = false
locked = true
band = 14
state = "TRACK"
