* comparator speed measurement, a decision one cycle late: OUT rises 0.4 ns
* after the even strobes and falls after the odd ones, so strobe 65 never
* sets it and the measurement must fail.
vdut   vdd    0      1.2
rdut   vdd    0      40k
vclk   clk    0      pulse(0 1.2 3.2n 50p 50p 3.075n 6.25n)
vout   out    0      pulse(0 1.2 9.85n 50p 50p 6.2n 12.5n)
rload  out    0      1meg
