* comparator speed measurement, known answer with the slow edge rising: OUT
* rises 0.7 ns after the odd strobes and falls 0.4 ns after the even ones.
vdut   vdd    0      1.2
rdut   vdd    0      40k
vclk   clk    0      pulse(0 1.2 3.2n 50p 50p 3.075n 6.25n)
vout   out    0      pulse(0 1.2 3.9n 50p 50p 5.9n 12.5n)
rload  out    0      1meg
