description = "DIV writes of 5 and 7 and writes to STATUS and to an unmapped address are refused with PSLVERR, and every register keeps its value"
divide = 16
duration_us = 1
seed = 22

[[events]]
at_us = 0.05
write = { register = "DIV", value = 3 }

[[events]]
after_us = 0
write = { register = "BAND", value = 11 }

[[events]]
after_us = 0
write = { register = "DIV", value = 5, error = true }

[[events]]
after_us = 0
read = { register = "DIV", expect = 3 }

[[events]]
after_us = 0
write = { register = "DIV", value = 7, error = true }

[[events]]
after_us = 0
read = { register = "DIV", expect = 3 }

[[events]]
after_us = 0
write = { register = "STATUS", value = 0xffff, error = true }

[[events]]
after_us = 0
read = { register = "STATUS", expect = 0 }

[[events]]
after_us = 0
write = { register = "UNMAPPED", value = 0xffff, error = true }

[[events]]
after_us = 0
read = { register = "CTRL", expect = 0 }

[[events]]
after_us = 0
read = { register = "DIV", expect = 3 }

[[events]]
after_us = 0
read = { register = "BAND", expect = 11 }

[[events]]
after_us = 0
read = { register = "CODES", expect = 0x0800, mask = 0x0f00 }

[expect]
locked = false
fail = false
state = "OFF"
