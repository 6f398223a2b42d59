* regulation activity, known answer
* Slots of 6.25 ns start at 2.5 us. In the nine whole periods k = 1 to 9 of
* the window: phase 1 runs three slots when k is even and one when odd, with
* S1 large when k is a multiple of 4 (9, 4, 4, 2); phase 2 runs two slots
* unless k is a multiple of 3, with S4 large in slot 2 of period 5 and, not
* counted, in slot 1 of period 7 (6, 6, 0, 1). VOUT lifts 10, 15 and 5 mV in
* the three slots of phase 1 in period 6 and 8 mV in period 2: 15 mV in
* one slot, 30 mV in one phase. S1 and S3 overlap from 2.608 to 2.610 us
* (2.077 ns between the 0.3 V gate-drive points); the largest
* gate-oxide voltage is 3.5 V, 2.4 V on the 0.45 um devices.
.param iload = 1m
.csparam iload = {iload}
.csparam t_settled = 2.52u
.csparam t_end = 3.02u

vvout  vout   0      pwl(0n 1.2 2606.25n 1.2 2612.5n 1.208 2637.5n 1.2 2806.25n 1.2 2812.5n 1.21 2818.75n 1.225 2825n 1.23 2850n 1.2)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0

* period patterns repeat from 2.5 us
.subckt activity_source
vph1   ph1    0  pulse(0 1.2 2.50625u 0.1n 0.1n 18.65n 50n)
vph2   ph2    0  pulse(0 1.2 2.53125u 0.1n 0.1n 18.65n 50n)
vseg1  a_seg1 0  pwl(0 0 6.25n 0 6.35n 1.2 25n 1.2 25.1n 0 56.25n 0 56.35n 1.2 62.5n 1.2 62.6n 0 100n 0) td=2.5u r=0
vs1l   a_s1l  0  pwl(0 0 6.25n 0 6.35n 1.2 25n 1.2 25.1n 0 200n 0) td=2.5u r=0
vs4s   a_s4s  0  pwl(0 0 81.25n 0 81.35n 1.2 93.75n 1.2 93.85n 0 131.25n 0 131.35n 1.2 143.75n 1.2 143.85n 0 150n 0) td=2.5u r=0
vs4l   a_s4l  0  pwl(0 0 2.7875u 0 2.7876u 1.2 2.79375u 1.2 2.79385u 0 2.88125u 0 2.88135u 1.2 2.8875u 1.2 2.8876u 0)
vseg2  a_seg2 0  0
vseg5  a_seg5 0  0
vtop   top    0  2.4
vbot   bot    0  1.2
vg1w   g1w    0  3.3
vg1s   g1s    0  pwl(0 3.3 2.6u 3.3 2.6001u 0 2.61u 0 2.6101u 3.3)
vg1l   g1l    0  3.3
vgs1   gs1    0  0
vgs2   gs2    0  pwl(0 0 2.95u 0 2.9501u 3.6 2.96u 3.6 2.9601u 0)
vgs5   gs5    0  0
vg3s   g3s    0  pwl(0 1.2 2.608u 1.2 2.6081u 3.3 2.62u 3.3 2.6201u 1.2)
vg3l   g3l    0  1.2
vg4s   g4s    0  0
vg4l   g4l    0  pwl(0 0 2.9u 0 2.9001u 3.5 2.91u 3.5 2.9101u 0)
.ends activity_source
xdut   activity_source
