description = "Cold start with band search to lock at N = 20 (5.0 GHz)"
divide = 20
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
