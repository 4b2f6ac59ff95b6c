description = "Wake at N = 12 from a long standby, where the ring restarts 0.4% fast and that step decays with the bias filter's 9 us, which must relock from the held codes within 1 us and then keep its lock for three of those time constants"
divide = 12
duration_us = 45
seed = 23

# The step and its time constant are the estimates for ss_hot after a long standby with the
# header's T-switch (moltick plan: design review, R29 and R32).
[parameters]
wake_step = 0.004
bias_tau_s = 9e-6

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[[events]]
after_lock_us = 3
write = { register = "CTRL", value = 2 }
name = "standby"

[[events]]
after_us = 1
write = { register = "CTRL", value = 0 }
name = "wake"

[expect]
relock_us = 1
no_fast_start = "standby"
lock_kept_after = "wake"
kept_us = 27
locked = true
fail = false
state = "TRACK"
