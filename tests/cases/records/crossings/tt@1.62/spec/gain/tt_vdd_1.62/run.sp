* run at tt, 1.62 V, 27 C
.option seed=1
.temp 27
.param vdd=1.62
.include cells.spice
.param vdd=1.62
