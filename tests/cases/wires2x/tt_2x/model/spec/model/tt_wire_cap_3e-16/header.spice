* tt wire_cap=3e-16
.param vdd=0.7
.param wire_cap=3e-16
