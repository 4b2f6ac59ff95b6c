description = "BAND = 0 with band_ovr at N = 12, where band 0 runs near 6.9 GHz at mid-code and fine rails, which must end in FAIL instead of searching again"
divide = 12
duration_us = 20
seed = 18

[[events]]
at_us = 0.05
write = { register = "BAND", value = 0 }

[[events]]
after_us = 0.05
write = { register = "CTRL", value = 5 }
name = "start"

[expect]
fail = true
locked = false
state = "FAIL"
