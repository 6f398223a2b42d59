* decision time, OUT never falls after it rises: the measurement must fail
vvdd   vdd   0   1.2
vclk   clk   0   pulse(0 1.2 1n 10p 10p 0.49n 1n)
vout   out   0   pwl(0 0 3.3n 0 3.31n 1.2)
