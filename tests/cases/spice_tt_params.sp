* typical parameters
.param tt_vto=0.45
