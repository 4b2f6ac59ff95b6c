description = "No band reaches N = 16: every band runs 60% slow, so even band 0 at mid-code is near 2.7 GHz, and fail must rise"
divide = 16
duration_us = 8
seed = 2

[band_curve]
shift_pct = -60

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
fail = true
locked = false
state = "FAIL"
