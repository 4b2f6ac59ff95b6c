description = "Band 0's step to band 1 is 70% of the others, and the target at N = 20 lies 0.95 of that step beyond band 0 at mid-code, which the fine code left still reaches, so the search must pick band 0 and lock"
divide = 20
duration_us = 15
seed = 19
stop_when_settled = true

[band_curve]
end_band = 0
end_step_pct = 70
beyond_steps = 0.95

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
cold_start_us = 10
locked = true
fail = false
band = 0
state = "TRACK"
