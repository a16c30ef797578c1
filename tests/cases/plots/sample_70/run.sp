* run at tt, 1.2 V, 70 C
.option seed=7 method=gear reltol=1e-4
.temp 70
.param vdd=1.2
.end
