* wake-up measurement, VOUT stops at 1.1 V and never enters the band
vpd    pd_p   0      pwl(0 1.2 50n 1.2 50.1n 0)
rpd    pd_p   0      1k
vvout  vout   0      pwl(0 0 0.5u 0 2.9u 1.1 4u 1.1)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      1m
