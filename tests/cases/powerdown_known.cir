* power-down measurement, known answer: PD rises at 45 ns inside a phase in
* which the S1 wake gate is at 0 V, VOUT falls linearly from 1.2 V at 105 ns
* to 0 V at 2.505 us (50 mV at 2.405 us), so the discharge takes 2.36 us;
* afterwards VIN draws 1.5 uA and VDD 0.5 uA
vpd    pd_p     0      pwl(0 1.2 20n 1.2 20.1n 0 45n 0 45.1n 1.2)
rpd    pd_p     0      1k
vvout  vout     0      pwl(0 1.2 105n 1.2 2.505u 0)
vg1w   xdut.g1w 0      pwl(0 3.6 35n 3.6 35.1n 0 55n 0 55.1n 3.6)
vin    vin_s    0      3.6
vmin   vin_s    vin_p  0
iin    vin_p    0      1.5u
vdd    vdd_s    0      1.2
vmdd   vdd_s    vdd_p  0
idd    vdd_p    0      0.5u
