# ==============================================================================
#  pending_ci_paths.toml  CI configuration with the timed paths
# ==============================================================================

name = "ebbcurrent"

[[spec]]
name   = "scaling"
figure = "fits.scaling_spread_pct"
max    = 10

[[spec]]
name   = "paths_worst_pct"
figure = "paths.worst_pct"
max    = 10

[[spec]]
name   = "paths_compared"
figure = "paths.compared"
min    = 24
