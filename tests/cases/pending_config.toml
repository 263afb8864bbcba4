# ==============================================================================
#  pending_config.toml  spec rows for the report gate tests
# ==============================================================================

[[spec]]
name   = "playback_ids"
figure = "playback.ids_worst_pct"
max    = 5

[[spec]]
name   = "scaling"
figure = "fits.scaling_spread_pct"
max    = 10
