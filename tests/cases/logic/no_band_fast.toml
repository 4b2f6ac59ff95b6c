description = "No band reaches N = 16: every band runs three times fast, so even band 15 at mid-code is near 5.4 GHz, and fail must rise"
divide = 16
duration_us = 8
seed = 3

[band_curve]
shift_pct = 200

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
fail = true
locked = false
state = "FAIL"
