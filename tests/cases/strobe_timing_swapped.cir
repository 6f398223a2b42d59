* strobe timing measurement, the known answer with edges swapped: the gate
* crosses VOUT + 1.0 V 1.867 ns into the even slots and VOUT + 0.3 V 1.355 ns
* into the odd ones (delays 2.158 and 2.671 ns). OUT rises 1.1 ns after the
* even strobes and falls 0.6 ns after the odd ones (margins 1.25 and 1.75 ns).
vvdd   vdd    0      1.2
rvdd   vdd    0      10k
vvout  vout   0      1.2
rvout  vout   0      10k
vclkg  clkg   0      pulse(0 1.2 0.1n 50p 50p 3.075n 6.25n)
vgate  gs1    0      pulse(0 3.3 1.8n 100p 100p 5.65n 12.5n)
vstrb  cmpclk 0      pulse(0 1.2 4.0n 50p 50p 2.2n 6.25n)
vcmp   cmp    0      pulse(0 1.2 5.1n 50p 50p 5.7n 12.5n)
