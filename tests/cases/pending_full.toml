# ==============================================================================
#  pending_full.toml  configuration of every cell without the timed paths
# ==============================================================================

name = "ebbcurrent-full"

[library]
cells = ["sky130_fd_sc_hd__fa_1"]

[[spec]]
name   = "receiver_large"
figure = "receiver.large_pins_worst_ff"
max    = 1.0

[[spec]]
name   = "paths_compared"
figure = "paths.compared"
min    = 30
