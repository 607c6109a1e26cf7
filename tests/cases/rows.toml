include = "tests/cases/rows_limits.toml"

[[spec]]
name = "loop_walk"
figure = "loop.cycles_walk_ps"
max = 30
unit = "ps"
about = "largest distance of the transistor cycles from the model"

[[spec]]
name = "late_lag"
figure = "pfd.late_lag3"
min = 1
unit = "flag"
about = "late is raised for a 3 ns lag"
