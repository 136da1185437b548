* ss_cold temp=27.0
.option seed=1 gmin=1e-15 reltol=1e-4
.temp 27.0
.param vdd=1.8
