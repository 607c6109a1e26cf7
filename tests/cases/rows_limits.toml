[[spec]]
name = "lock_typical"
figure = "loop.lock_wander_ps"
max = 30
unit = "ps"
corners = ["tt"]
about = "peak-to-peak offset over the last 10 cycles"

[[spec]]
name = "lock_corners"
figure = "loop.lock_wander_ps"
max = 30
unit = "ps"
about = "peak-to-peak offset over the last 10 cycles"

[[spec]]
name = "monitor_count"
figure = "loop.monitor_error"
min = -1
max = 1
unit = "counts"
about = "32-cycle monitor count less 4N"
