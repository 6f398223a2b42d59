* wake-up measurement, known answer
* VIN pin current: 30 mA at 20 ns, before the release at 50 ns and so left
* out; 5 mA pulses every 50 ns from 0.1 us, with 19 mA more on the pulse at
* 2.4 us (24 mA in all); 12 mA at 2.65 us. The peak after release is 24 mA.
.csparam t_release = 50n
.csparam t_end     = 2.7u

vpd    pd_p   0      pwl(0 1.2 50n 1.2 50.1n 0)
vvout  vout   0      pwl(0 0 2.7u 1.19)
vin    vin_s  0      3.5
vmin   vin_s  vin_p  0
iburst vin_p  0      pwl(0 0 19n 0 20n 30m 21n 0)
itrain vin_p  0      pulse(0 5m 0.1u 1n 1n 3n 50n)
ipeak  vin_p  0      pwl(0 0 2.401u 0 2.402u 19m 2.403u 0)
ilate  vin_p  0      pwl(0 0 2.649u 0 2.65u 12m 2.651u 0)
