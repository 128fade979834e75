* no kit: the stand-in core and the ideal coil need no models
.param vdd=1.8
.temp 27
