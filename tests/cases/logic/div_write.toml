description = "A DIV write from N = 16 to N = 20 while locked, which must search and relock with the weight that the PROP table gives for the new band"
divide = 16
duration_us = 20
seed = 13

[[events]]
at_us = 0.05
write = { register = "PROP0", value = 2 }

[[events]]
after_us = 0.05
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 2
write = { register = "DIV", value = 4 }
name = "divide"

[expect]
weight_from_prop = true
locked = true
fail = false
state = "TRACK"
