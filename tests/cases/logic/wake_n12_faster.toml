description = "Wake at N = 12 after the ring drifted 2% in standby, which must relock from the held codes within 1 us and not search"
divide = 12
duration_us = 16
seed = 5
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
drift_pct = 2

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
relock_us = 1
locked = true
fail = false
state = "TRACK"
