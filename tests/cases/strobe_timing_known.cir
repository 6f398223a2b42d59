* strobe timing measurement, known answer: slots start 0.125 ns after each
* 6.25 ns step. The segment gate crosses VOUT + 1.0 V 1.367 ns into the even
* slots and VOUT + 0.3 V 1.855 ns into the odd ones, the strobe rises 4.025
* ns after each step (delays 2.658 and 2.171 ns). OUT rises 0.6 ns after the
* even strobes and falls 1.1 ns after the odd ones (margins 1.75 and 1.25 ns).
vvdd   vdd    0      1.2
rvdd   vdd    0      10k
vvout  vout   0      1.2
rvout  vout   0      10k
vclkg  clkg   0      pulse(0 1.2 0.1n 50p 50p 3.075n 6.25n)
vgate  gs1    0      pulse(0 3.3 1.3n 100p 100p 6.65n 12.5n)
vstrb  cmpclk 0      pulse(0 1.2 4.0n 50p 50p 2.2n 6.25n)
vcmp   cmp    0      pulse(0 1.2 4.6n 50p 50p 6.7n 12.5n)
