* slow_cold
.lib /models/corner.lib mos_ss
.temp -20
.param vdd=1.08
.param vexc=1.0
