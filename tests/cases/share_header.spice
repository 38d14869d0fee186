* tt
.param MC_MM_SWITCH=0
.option seed=1
.param vdd=1.8
