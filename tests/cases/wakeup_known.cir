* wake-up measurement, known answer: PD falls at 50 ns, VOUT ramps from 0 to
* 1.2 V between 0.5 and 2.9 us (1.152 V at 2.804 us), so the wake-up time is
* 2.754 us; the VIN current has a 7 mA pulse before a 12 mA pulse.
vpd    pd_p   0      pwl(0 1.2 50n 1.2 50.1n 0)
rpd    pd_p   0      1k
vvout  vout   0      pwl(0 0 0.5u 0 2.9u 1.2 4u 1.2)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      pwl(0 0 0.3u 0 0.31u 7m 0.32u 0 0.6u 0 0.61u 12m 0.62u 0)
