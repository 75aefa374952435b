* run at ff_cold, 1.98 V, -40 C
.option seed=1
.temp -40
.param vdd=1.98
.include cells.spice
