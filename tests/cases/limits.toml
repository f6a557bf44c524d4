# ----------------------------------------------------------------------------
# limits.toml    limit rows for the crossing and trim sweep tests
# ----------------------------------------------------------------------------
[[spec]]
name   = "band"
figure = "bench.level"
min    = 1.0
max    = 2.0

[[spec]]
name    = "typical_only"
figure  = "bench.level"
max     = 1.5
corners = ["typical"]

[[spec]]
name      = "spread"
figure    = "bench.level"
max       = 0.01
statistic = "sigma/mean"

[[spec]]
name   = "hot_only"
figure = "bench.leak"
max    = 250
at     = { temp = 125 }

[[spec]]
name   = "some_temps"
figure = "bench.time"
max    = 20
at     = { temp = [-40, 27, 125] }

[[spec]]
name   = "trim_error"
figure = "trim.error_c"
max    = 3
