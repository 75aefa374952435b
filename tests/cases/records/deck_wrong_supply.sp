* run at tt, 1.62 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
