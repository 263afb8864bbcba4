# a configuration whose included limits file does not exist
include = "tests/cases/pending_absent_limits.toml"
name    = "ebbcurrent"
