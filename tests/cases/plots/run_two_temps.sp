* run at tt, 1.2 V, 37 C
.option seed=1 method=gear reltol=1e-4
.temp 37
.param vdd=1.2
.TEMP 70
.end
