* strobe timing measurement, OUT stuck low: no decision is found and the
* margin must not be printed.
vvdd   vdd    0      1.2
rvdd   vdd    0      10k
vvout  vout   0      1.2
rvout  vout   0      10k
vclkg  clkg   0      pulse(0 1.2 0.1n 50p 50p 3.075n 6.25n)
vgate  gs1    0      pulse(0 3.3 1.3n 100p 100p 6.65n 12.5n)
vstrb  cmpclk 0      pulse(0 1.2 4.0n 50p 50p 2.2n 6.25n)
vcmp   cmp    0      0
