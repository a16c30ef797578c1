.param slope=0.360m
* typed in from the typical 37 C run of bench gain
.param gain_typical=1.8586
* the itail current of the bias block, which the core's tail mirrors 1 to 5
.param tail_nominal=2u
