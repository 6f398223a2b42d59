* decision time, known answer: CLK rises through 0.6 V at 1.005, 2.005,
* 3.005 and 4.005 ns; OUT rises at 3.305 ns and falls at 4.605 ns
vvdd   vdd   0   1.2
vclk   clk   0   pulse(0 1.2 1n 10p 10p 0.49n 1n)
vout   out   0   pwl(0 0 3.3n 0 3.31n 1.2 4.6n 1.2 4.61n 0)
