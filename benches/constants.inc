.param slope=0.360m
* typed in from the typical 37 C run of bench gain
.param gain_typical=1.8586
.param tail_nominal=10u
