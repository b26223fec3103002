* tt
.param vdd=1.2
.param fin=860000000.0
.param vin=0.4
