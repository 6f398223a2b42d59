* regulation measurement, stored energy taken out: over the 0.5 us window
* VOUT ramps down from 1.21 to 1.19 V and CFLY (TOP - BOT) from 1.25 to
* 1.15 V. VIN draws 0.5 mA at 3.3 V and VDD 50 uA at 1.2 V (1.71 mW), and
* 1 mA at 1.2 V leaves. COUT gives back 96 uW and CFLY 72 uW, so the
* efficiency is 1.2 / (1.71 + 0.168) = 63.90 %.
.param iload = 1m
.csparam iload = {iload}
.csparam t_settled = 2.52u
.csparam t_end = 3.02u
vvout  vout   0      pwl(0 1.21 2.52u 1.21 3.02u 1.19 4u 1.19)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      0.5m
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      50u

.subckt flying
vtop   top    0      pwl(0 1.25 2.52u 1.25 3.02u 1.15 4u 1.15)
vbot   bot    0      0
.ends flying
xdut   flying
