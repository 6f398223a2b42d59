* power-down measurement, known answer: PD rises at 1.04 us, VOUT falls
* linearly from 1.2 V at 1.1 us to 0 V at 3.5 us (50 mV at 3.4 us), so the
* discharge takes 2.36 us; afterwards VIN draws 1.5 uA and VDD 0.5 uA
vpd    pd_p   0      pwl(0 1.2 20n 1.2 20.1n 0 1.0401u 0 1.0402u 1.2)
rpd    pd_p   0      1k
vvout  vout   0      pwl(0 1.2 1.1u 1.2 3.5u 0)
vin    vin_s  0      3.6
vmin   vin_s  vin_p  0
iin    vin_p  0      1.5u
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      0.5u
