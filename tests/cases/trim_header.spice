* stand-in corner header, cold and low
.temp -20
.param vdd=1.62
.param trim_corner=1
