# ==============================================================================
#  pending_ci.toml  CI configuration without the timed paths
# ==============================================================================

include = "tests/cases/pending_limits.toml"
name    = "ebbcurrent"

[[spec]]
name   = "playback_ids"
figure = "playback.ids_worst_pct"
max    = 5

[[spec]]
name   = "scaling"
figure = "fits.scaling_spread_pct"
max    = 10

[[spec]]
name    = "pins_delay_match"
figure  = "pins.delay_match_worst_of_bound"
stretch = true
