* comparator offset measurement, known answer: OUT rises once INP exceeds
* INN by 3 mV on the way up and falls below 1 mV on the way down, so the
* offset is the mean, 2 mV, and the hysteresis 2 mV.
.param vdd     = 1.2
.param tclk    = 6.25n
.param vout_lo = {(0.9 - 30m)/0.75}
.param vout_hi = {(0.9 + 30m)/0.75}
.param tset    = 150n
.param tramp   = 375n
vdut   vdd     0   {vdd}
vclk   clk     0   pulse(0 {vdd} 0 80p 80p {tclk/2 - 80p} {tclk})
vramp  vramp   0   pwl(0 {vout_lo} {tset} {vout_lo} {tset + tramp} {vout_hi} {tset + 2*tramp} {vout_lo})
vref   vref    0   0.9
bfb    vfb     0   v = 0.75*v(vramp)
bout   out     0   v = {vdd}*(time < {tset + tramp} ? (v(vfb) - v(vref) > 3m) : (v(vfb) - v(vref) > 1m))
