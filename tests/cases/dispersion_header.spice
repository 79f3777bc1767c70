* Corner header for the stand-in, which needs no models
.param vdd=1.8
.param vddh=5.0
.temp 27
