* ideal leaves at 1.8 V and 27 C
.param vdd=1.8
.param ideal_bias=1
.temp 27
