description = "100 us of tracking at N = 16 with every noise source of the model on and the proportional shift at its lowest (9%), without a loss of lock"
divide = 16
duration_us = 106
seed = 11

[proportional]
shift_pct = 9

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
lock_kept = true
locked = true
fail = false
state = "TRACK"
