* tt
.option seed=1 gmin=1e-15 reltol=1e-4
.temp 27
.param vdd=1.8
