# tables test: two corners, three rows and a goal
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 5.0
unit = "GHz"

[[spec]]
name = "phase_error_loop"
figure = "loop.phase_error_ps"
min = -20
max = 20
unit = "ps"

[[spec]]
name = "power_logic"
figure = "flow.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "one ORFS run"

[[goal]]
figure = "phase_error_total_ps"
value = "abs(spec.phase_error_loop) + 1"
max = 20
