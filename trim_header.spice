.lib models tt
.temp 27
.param vdd=1.8
.param vddl=0.55
