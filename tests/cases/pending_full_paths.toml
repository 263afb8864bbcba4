# ==============================================================================
#  pending_full_paths.toml  configuration of every cell with the timed paths
# ==============================================================================

name = "ebbcurrent-full"

[[spec]]
name   = "receiver_large"
figure = "receiver.large_pins_worst_ff"
max    = 1.0

[[spec]]
name   = "paths_worst_pct"
figure = "paths.worst_pct"
max    = 10

[[spec]]
name   = "paths_compared"
figure = "paths.compared"
min    = 30
