# a spec row without its figure
name = "ebbcurrent"

[[spec]]
name = "scaling"
max  = 10
