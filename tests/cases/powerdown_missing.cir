* power-down measurement, PD never asserted: no discharge time
vpd    pd_p   0      0
rpd    pd_p   0      1k
vvout  vout   0      pwl(0 1.2 105n 1.2 2.505u 0)
vg1w   xdut.g1w 0    0
vin    vin_s  0      3.6
vmin   vin_s  vin_p  0
iin    vin_p  0      1.5u
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      0.5u
