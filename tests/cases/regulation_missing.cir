* regulation measurement with no VOUT node: every figure must fail
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      0.5m
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      50u
.param iload = 1m
.csparam iload = {iload}
.csparam t_settled = 2.52u
.csparam t_end = 3.02u
