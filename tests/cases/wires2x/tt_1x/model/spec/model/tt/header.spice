* tt
.param vdd=0.7
.param wire_cap=1.5e-16
