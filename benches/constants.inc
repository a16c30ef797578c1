.param slope=0.360m
* typed in from the typical 37 C run of bench gain
.param gain_typical=1.8586
* the itail current of the bias block, which the core's tail mirrors 1 to 5
.param tail_nominal=2u
* the datasheet's typical fitted line, 0 to 70 C at code 1000, typed in from the sense run at
* typical of signoff run at commit 8b84295, for the readings of the trim bench
.param line_slope=377.91u
.param line_intercept=97.790m
