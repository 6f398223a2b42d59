* no-load measurement, known answer: refreshes start at 0.5 (inside the
* wake-up window), 2.5, 4.3, 6.4, 8.2 and 9.9 us, each a phase 1, a phase 2
* and a second phase 1 within 75 ns, and each draws 30 pC from VIN. Over the
* first whole cycle, 2.5 to 4.3 us, VIN gives 1 uA plus 30 pC in 1.8 us, VDD
* 80 uA, so the total is 97.67 uA. The later cycles are 2.1, 1.8 and 1.7 us.
vvin   vin_s  0      3.3
vmin   vin_s  vin_p  0
ibase  vin_p  0      1u
icharge vin_p 0      pwl(0 0 501n 0 501.1n 1.5m 521n 1.5m 521.1n 0 2501n 0 
+ 2501.1n 1.5m 2521n 1.5m 2521.1n 0 4301n 0 4301.1n 1.5m 4321n 1.5m 
+ 4321.1n 0 6401n 0 6401.1n 1.5m 6421n 1.5m 6421.1n 0 8201n 0 8201.1n 1.5m 
+ 8221n 1.5m 8221.1n 0 9901n 0 9901.1n 1.5m 9921n 1.5m 9921.1n 0)
vvdd   vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      80u
vvout  vout   0      1.2

.subckt phases
vgs1    gs1    0      pwl(0 0 500n 0 500.1n 3.3 520n 3.3 520.1n 0 555n 0 
+ 555.1n 3.3 575n 3.3 575.1n 0 2500n 0 2500.1n 3.3 2520n 3.3 2520.1n 0 
+ 2555n 0 2555.1n 3.3 2575n 3.3 2575.1n 0 4300n 0 4300.1n 3.3 4320n 3.3 
+ 4320.1n 0 4355n 0 4355.1n 3.3 4375n 3.3 4375.1n 0 6400n 0 6400.1n 3.3 
+ 6420n 3.3 6420.1n 0 6455n 0 6455.1n 3.3 6475n 3.3 6475.1n 0 8200n 0 
+ 8200.1n 3.3 8220n 3.3 8220.1n 0 8255n 0 8255.1n 3.3 8275n 3.3 8275.1n 0 
+ 9900n 0 9900.1n 3.3 9920n 3.3 9920.1n 0 9955n 0 9955.1n 3.3 9975n 3.3 
+ 9975.1n 0)
vg4s    g4s    0      pwl(0 0 530n 0 530.1n 3.3 550n 3.3 550.1n 0 2530n 0 
+ 2530.1n 3.3 2550n 3.3 2550.1n 0 4330n 0 4330.1n 3.3 4350n 3.3 4350.1n 0 
+ 6430n 0 6430.1n 3.3 6450n 3.3 6450.1n 0 8230n 0 8230.1n 3.3 8250n 3.3 
+ 8250.1n 0 9930n 0 9930.1n 3.3 9950n 3.3 9950.1n 0)
.ends phases
xdut   phases
