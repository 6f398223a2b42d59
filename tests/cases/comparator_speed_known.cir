* comparator speed measurement, known answer: CLK rises every 6.25 ns from
* 3.2 ns, OUT rises 0.4 ns after the odd strobes and falls 0.7 ns after the
* even ones, so the decision time is 0.7 ns; 40 kohm on VDD draws 30 uA.
vdut   vdd    0      1.2
rdut   vdd    0      40k
vclk   clk    0      pulse(0 1.2 3.2n 50p 50p 3.075n 6.25n)
vout   out    0      pulse(0 1.2 3.6n 50p 50p 6.5n 12.5n)
rload  out    0      1meg
