description = "Standby and wake at N = 16 after a 20 C drift, relocking from the held codes within 1 us"
divide = 16
duration_us = 16
seed = 4
stop_when_settled = true

# The typical parameters carry no drift, so we take about 2% for 20 C, the ring slowing as it warms.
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
drift_c = 20

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
relock_us = 1
locked = true
fail = false
state = "TRACK"
