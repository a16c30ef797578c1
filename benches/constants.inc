.param slope=0.360m
.param gain_typical=1.9
.param tail_nominal=10u
