* run at ss_hot, 1.62 V, 85 C
.option seed=1
.temp 85
.param vdd=1.62
.include cells.spice
