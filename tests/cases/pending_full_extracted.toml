# ==============================================================================
#  pending_full_extracted.toml  configuration of every cell on extracted netlists
# ==============================================================================

name = "ebbcurrent-full"

[library]
cells      = ["sky130_fd_sc_hd__fa_1"]
parasitics = "c"

[[spec]]
name   = "receiver_large"
figure = "receiver.large_pins_worst_ff"
max    = 1.0
