# tables test: words of each row, and two blocks

[[row]]
name = "range_high"
words = "Highest frequency"
source = "schematic"

[[row]]
name = "phase_error_loop"
words = "Static phase error"
run = "loop, settling run"
source = "schematic"
decimals = 2
signed = true

[[row]]
name = "power_logic"
words = "Logic power"
source = "ORFS"

[[row]]
name = "goal:phase_error_total_ps"
words = "Phase error with mismatch"
run = "rows"
source = "schematic"
unit = "ps"

[[row]]
name = "locked"
words = "Locked"
source = "schematic"
kind = "yes/no"

[[block]]
name = "ring"
words = "Ring"

[[block]]
name = "iref"
words = "Reference"
