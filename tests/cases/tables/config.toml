# tables test: one row of the project's own
include = "limits.toml"

[[spec]]
name = "locked"
figure = "loop.locked"
min = 1
