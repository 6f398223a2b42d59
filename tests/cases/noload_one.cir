* no-load measurement with one refresh after the wake-up window: no whole
* cycle, so the current must fail
vvin   vin_s  0      3.3
vmin   vin_s  vin_p  0
ibase  vin_p  0      1u
icharge vin_p 0      pwl(0 0 501n 0 501.1n 1.5m 521n 1.5m 521.1n 0 2501n 0 
+ 2501.1n 1.5m 2521n 1.5m 2521.1n 0)
vvdd   vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      80u
vvout  vout   0      1.2

.subckt phases
vgs1    gs1    0      pwl(0 0 500n 0 500.1n 3.3 520n 3.3 520.1n 0 555n 0 
+ 555.1n 3.3 575n 3.3 575.1n 0 2500n 0 2500.1n 3.3 2520n 3.3 2520.1n 0 
+ 2555n 0 2555.1n 3.3 2575n 3.3 2575.1n 0)
vg4s    g4s    0      pwl(0 0 530n 0 530.1n 3.3 550n 3.3 550.1n 0 2530n 0 
+ 2530.1n 3.3 2550n 3.3 2550.1n 0)
.ends phases
xdut   phases
