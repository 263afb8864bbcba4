* typical models, parameters in a file of their own
.include spice_tt_params.sp
.model nlow nmos (level=1 vto={tt_vto} kp=200u)
