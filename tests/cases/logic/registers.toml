description = "Register reset values, writes and readback, with the loop left off"
divide = 16
duration_us = 1
seed = 14

[[events]]
at_us = 0.05
read = { register = "DIV", expect = 2 }

[[events]]
after_us = 0
read = { register = "BAND", expect = 8 }

[[events]]
after_us = 0
read = { register = "PROP0", expect = 3 }

[[events]]
after_us = 0
read = { register = "PROP1", expect = 4 }

[[events]]
after_us = 0
read = { register = "PROP2", expect = 4 }

[[events]]
after_us = 0
read = { register = "PROP3", expect = 5 }

[[events]]
after_us = 0
read = { register = "STATUS", expect = 0 }

[[events]]
after_us = 0
read = { register = "CODES", expect = 0x0800, mask = 0x0f00 }

[[events]]
after_us = 0
write = { register = "DIV", value = 0xffff, error = true }

[[events]]
after_us = 0
read = { register = "DIV", expect = 2 }

[[events]]
after_us = 0
write = { register = "BAND", value = 13 }

[[events]]
after_us = 0
read = { register = "BAND", expect = 13 }

[[events]]
after_us = 0
write = { register = "PROP2", value = 1 }

[[events]]
after_us = 0
read = { register = "PROP2", expect = 1 }

[[events]]
after_us = 0
write = { register = "CTRL", value = 4 }

[[events]]
after_us = 0
read = { register = "CTRL", expect = 4 }

[expect]
locked = false
fail = false
state = "OFF"
