* tt
.option seed=1
.temp 25
.param vdd=0.7
.param wire_cap=1.5e-16
