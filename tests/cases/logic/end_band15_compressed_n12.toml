description = "Band 15's step to band 14 is 70% of the others, and the target at N = 12 lies 0.95 of that step beyond band 15 at mid-code, which the fine code left still reaches, so the search must pick band 15 and lock"
divide = 12
duration_us = 15
seed = 20
stop_when_settled = true

[band_curve]
end_band = 15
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
band = 15
state = "TRACK"
