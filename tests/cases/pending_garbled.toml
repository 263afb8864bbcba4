# a spec table left unclosed
name = "ebbcurrent"

[[spec]
name = "scaling"
