* decision time, swapped: OUT rises at 3.605 ns and falls at 4.305 ns
vvdd   vdd   0   1.2
vclk   clk   0   pulse(0 1.2 1n 10p 10p 0.49n 1n)
vout   out   0   pwl(0 0 3.6n 0 3.61n 1.2 4.3n 1.2 4.31n 0)
