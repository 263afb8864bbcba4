* fast models, reached only from section ff
.model nlow nmos (level=1 vto=0.40 kp=240u)
