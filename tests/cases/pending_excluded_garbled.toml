# a cell entry without its digest
[[cell]]
name  = "sky130_fd_sc_hd__fa_1"
error = "worst centre 0.516 of max(5%, 2 ps) after 3 passes"
