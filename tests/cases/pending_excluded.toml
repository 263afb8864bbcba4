# ==============================================================================
#  pending_excluded.toml  one cell and one arc state, measured apart
# ==============================================================================

[[cell]]
name     = "sky130_fd_sc_hd__fa_1"
error    = "worst centre 0.516 of max(5%, 2 ps) after 3 passes"
measured = "0123456789abcdef"

[[arc]]
cell     = "sky130_fd_sc_hd__nand2_1"
state    = "B_to_Y_A1"
error    = "worst centre 0.550 of max(5%, 2 ps) after 3 passes"
measured = "fedcba9876543210"
