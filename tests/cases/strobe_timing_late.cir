* strobe timing measurement, a decision after the sampling edge: OUT falls
* 2.6 ns after the odd strobes, 0.25 ns after the next slot begins, so the
* margin is -0.25 ns.
vvdd   vdd    0      1.2
rvdd   vdd    0      10k
vvout  vout   0      1.2
rvout  vout   0      10k
vclkg  clkg   0      pulse(0 1.2 0.1n 50p 50p 3.075n 6.25n)
vgate  gs1    0      pulse(0 3.3 1.3n 100p 100p 6.65n 12.5n)
vstrb  cmpclk 0      pulse(0 1.2 4.0n 50p 50p 2.2n 6.25n)
vcmp   cmp    0      pulse(0 1.2 4.6n 50p 50p 8.2n 12.5n)
