* power-down measurement, PD rises at 45 ns in a skipped phase: the S1 wake
* gate stays at VIN, so the S1 drive at PD is 0 V
vpd    pd_p     0      pwl(0 1.2 20n 1.2 20.1n 0 45n 0 45.1n 1.2)
rpd    pd_p     0      1k
vvout  vout     0      pwl(0 1.2 105n 1.2 2.505u 0)
vg1w   xdut.g1w 0      3.6
vin    vin_s    0      3.6
vmin   vin_s    vin_p  0
iin    vin_p    0      1.5u
vdd    vdd_s    0      1.2
vmdd   vdd_s    vdd_p  0
idd    vdd_p    0      0.5u
