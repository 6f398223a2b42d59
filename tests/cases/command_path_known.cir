* command-path measurement, known answer. CLK crosses 0.6 V at 2.05 and
* 12.05 ns. The gate rises from 0 at 3.0 ns to 3.3 V at 4.0 ns (VOUT + 1 V at
* 3.667 ns: 1.617 ns; 10 to 90 % in 0.8 ns) and falls from 13.0 to 13.5 ns
* (VOUT + 0.3 V at 13.273 ns: 1.223 ns; 0.4 ns). One cycle takes 1 mA from
* VIN for 2 ns and 0.5 mA from VDD for 4 ns: 6.6 + 2.4 = 9.0 pJ.
vvin   vin_s  0     3.3
vvdd   vdd_s  0     1.2
rvin   vin_s  vin   1m
rvdd   vdd_s  vdd   1m
vvout  vout   0     1.2
vclk   clk    0     pulse(0 1.2 2n 0.1n 0.1n 9.9n 25n)
vgate  gate   0     pwl(0 0 3n 0 4n 3.3 13n 3.3 13.5n 0)
iload_vin vin 0     pwl(0 0 5n 0 5.001n 1m 7n 1m 7.001n 0)
iload_vdd vdd 0     pwl(0 0 5n 0 5.001n 0.5m 9n 0.5m 9.001n 0)
