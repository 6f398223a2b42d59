* strobe timing measurement, two disturbances: the strobe is early in
* slots 1 to 10 and missing in slot 60, so the loop counts as locked from
* slot 61, 400.125 ns in, 0.378075 us after the release.
vvdd   vdd    0      1.2
rvdd   vdd    0      10k
vvout  vout   0      1.2
rvout  vout   0      10k
vpd    pd     0      pwl(0 1.2 22n 1.2 22.1n 0)
vclkg  clkg   0      pulse(0 1.2 25.1n 50p 50p 3.075n 6.25n)
vgate  gs1    0      pulse(0 3.3 26.3n 100p 100p 6.65n 12.5n)
vcmp   cmp    0      pulse(0 1.2 29.6n 50p 50p 6.7n 12.5n)

vse    se     0      pulse(0 1.2 28.5n 50p 50p 2.2n 6.25n)
vsf    sf     0      pulse(0 1.2 29n 50p 50p 2.2n 6.25n)
rse    se     0      10k
rsf    sf     0      10k
bstrb  cmpclk 0      v = (time > 393.5n && time < 400n) ? 0 : (time < 87.5n ? v(se) : v(sf))
