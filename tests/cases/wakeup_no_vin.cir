* wake-up measurement without the VIN pin's ammeter: the peak must fail
.csparam t_release = 50n
.csparam t_end     = 2.7u

vpd    pd_p   0      pwl(0 1.2 50n 1.2 50.1n 0)
vvout  vout   0      pwl(0 0 2.7u 1.19)
vin    vin_p  0      3.5
iload  vin_p  0      pulse(0 5m 0.1u 1n 1n 3n 50n)
