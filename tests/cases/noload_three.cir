* no-load measurement with three refreshes after the wake-up window: no
* whole three cycles, so the current must fail
vvin   vin_s  0      3.3
vmin   vin_s  vin_p  0
ibase  vin_p  0      1u
icharge vin_p 0      pwl(0 0 501n 0 501.1n 1.5m 521n 1.5m 521.1n 0 2501n 0 
+ 2501.1n 1.5m 2521n 1.5m 2521.1n 0 4301n 0 4301.1n 1.5m 4321n 1.5m 
+ 4321.1n 0 6401n 0 6401.1n 1.5m 6421n 1.5m 6421.1n 0)
vvdd   vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      80u
vvout  vout   0      1.2

.subckt phases
vgs1    gs1    0      pwl(0 0 500n 0 500.1n 3.3 520n 3.3 520.1n 0 555n 0 
+ 555.1n 3.3 575n 3.3 575.1n 0 2500n 0 2500.1n 3.3 2520n 3.3 2520.1n 0 
+ 2555n 0 2555.1n 3.3 2575n 3.3 2575.1n 0 4300n 0 4300.1n 3.3 4320n 3.3 
+ 4320.1n 0 4355n 0 4355.1n 3.3 4375n 3.3 4375.1n 0 6400n 0 6400.1n 3.3 
+ 6420n 3.3 6420.1n 0 6455n 0 6455.1n 3.3 6475n 3.3 6475.1n 0)
vg4s    g4s    0      pwl(0 0 530n 0 530.1n 3.3 550n 3.3 550.1n 0 2530n 0 
+ 2530.1n 3.3 2550n 3.3 2550.1n 0 4330n 0 4330.1n 3.3 4350n 3.3 4350.1n 0 
+ 6430n 0 6430.1n 3.3 6450n 3.3 6450.1n 0)
.ends phases
xdut   phases
