* tt vin=3.3
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param vin=3.3
