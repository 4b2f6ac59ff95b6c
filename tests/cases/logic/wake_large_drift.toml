description = "Wake at N = 16 after a 10% drift in standby, more than the held fine code can correct, which must search again and relock"
divide = 16
duration_us = 20
seed = 6
stop_when_settled = true

[parameters]
drift_per_c = -1e-3

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 3
write = { register = "CTRL", value = 2 }
name = "standby"

[[events]]
after_us = 0.2
drift_pct = -10

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
relock_us = 10
locked = true
fail = false
state = "TRACK"
