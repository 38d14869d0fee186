* tt
.param MC_MM_SWITCH=1
.option seed=7
.param vdd=1.8
