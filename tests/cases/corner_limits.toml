# Two rows in the form of the locked limits, for the corner_rows tests.
[[spec]]
name   = "startup_time"
figure = "startup.t_full_ns"
max    = 20

[[spec]]
name   = "startup_mode"
figure = "startup.mode_ok"
min    = 1
