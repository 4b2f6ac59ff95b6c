description = "A start written in standby (CTRL from 2 to 1 in one write) leaves STANDBY for START, drops iref_en for at least 30 ns so that the reference reruns its fast start, and locks again"
divide = 16
duration_us = 20
seed = 21

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 2
write = { register = "CTRL", value = 2 }
name = "standby"

[[events]]
after_us = 1
write = { register = "CTRL", value = 1 }
name = "restart"

[expect]
fast_start = "restart"
lock_kept_after = "restart"
kept_us = 2
locked = true
fail = false
state = "TRACK"
