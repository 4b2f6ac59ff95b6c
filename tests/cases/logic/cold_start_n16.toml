description = "Cold start with band search to lock at N = 16 (4.0 GHz, the design point)"
divide = 16
duration_us = 15
seed = 1
stop_when_settled = true

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
cold_start_us = 10
locked = true
fail = false
state = "TRACK"
