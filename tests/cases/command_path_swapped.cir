* command-path measurement, the slower command and edge on the falling side.
* The gate rises from 3.0 to 3.5 ns (VOUT + 1 V at 3.333 ns: 1.283 ns; 0.4
* ns) and falls from 13.0 to 14.25 ns (VOUT + 0.3 V at 13.682 ns: 1.632 ns;
* 1.0 ns).
vvin   vin_s  0     3.3
vvdd   vdd_s  0     1.2
rvin   vin_s  vin   1m
rvdd   vdd_s  vdd   1m
vvout  vout   0     1.2
vclk   clk    0     pulse(0 1.2 2n 0.1n 0.1n 9.9n 25n)
vgate  gate   0     pwl(0 0 3n 0 3.5n 3.3 13n 3.3 14.25n 0)
iload_vin vin 0     pwl(0 0 5n 0 5.001n 1m 7n 1m 7.001n 0)
iload_vdd vdd 0     pwl(0 0 5n 0 5.001n 0.5m 9n 0.5m 9.001n 0)
