# ==============================================================================
#  pending_limits.toml  included limits with a goal, for the gate rule
# ==============================================================================

kind = "models"
kit  = "sky130hd"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[goal]]
figure = "ci.corners_minutes"
max    = 60
