description = "Bands 8 to 15 run slower by one period, leaving a 3.6% gap between band 7 at fine 128 and band 8 at fine 0 with 4.0 GHz in its middle, at N = 16; no band reaches the target, so the search must end in FAIL instead of cycling between SEARCH and ACQUIRE"
divide = 16
duration_us = 30
seed = 17

[band_curve]
gap_below_band = 8
gap_pct = 3.6

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
fail = true
locked = false
state = "FAIL"
