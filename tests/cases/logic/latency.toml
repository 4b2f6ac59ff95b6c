description = "Latency of the integral path, from an early decision to the fine code it moves, with early driven in runs of 3 to 12 equal decisions for 3,000 cycles of tracking at N = 16, after which the case ends"
divide = 16
duration_us = 26
seed = 12

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 4
probe_cycles = 3000

[expect]
latency = true
fail = false
