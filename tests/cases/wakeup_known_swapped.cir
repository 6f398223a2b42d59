* wake-up measurement, the two current pulses of wakeup_known.cir in the
* other order: the 12 mA pulse comes first, and the peak is still 12 mA
vpd    pd_p   0      pwl(0 1.2 50n 1.2 50.1n 0)
rpd    pd_p   0      1k
vvout  vout   0      pwl(0 0 0.5u 0 2.9u 1.2 4u 1.2)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      pwl(0 0 0.3u 0 0.31u 12m 0.32u 0 0.6u 0 0.61u 7m 0.62u 0)
