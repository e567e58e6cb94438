* leak
.temp 85
.param vdd=3.0
