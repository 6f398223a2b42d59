* load-range measurement under mismatch, VOUT missing
* The waveform of loadrange_mismatch_known.cir drives a node named vout_x,
* so the bench finds no VOUT and must give no window figure.
.csparam t_release  = 20n
.csparam t_light_on = 2.4u
.csparam t_step     = 3.0u
.csparam t_full_on  = 3.7u
.csparam t_end      = 4.5u

vpd    pd_p   0      pwl(0 1.2 20n 1.2 20.1n 0)
vvout  vout_x  0      pwl(0 1.2 2.4u 1.2 2.7u 1.21 3.0u 1.2 3.2u 1.17 3.7u 1.19 4.1u 1.15 4.5u 1.19)
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      1m
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0

.subckt activity_source
vph1   ph1    0  pulse(0 1.2 6.15n 0.1n 0.1n 18.65n 50n)
vph2   ph2    0  pulse(0 1.2 31.15n 0.1n 0.1n 18.65n 50n)
vseg1  a_seg1 0  pulse(0 1.2 6.3n 0.1n 0.1n 18.5n 50n)
vs4s   a_s4s  0  pulse(0 1.2 31.3n 0.1n 0.1n 18.5n 50n)
vs4l   a_s4l  0  pulse(0 1.2 37.55n 0.1n 0.1n 12.3n 100n)
vs1l   a_s1l  0  0
vseg2  a_seg2 0  0
vseg5  a_seg5 0  0
vtop   top    0  2.4
vbot   bot    0  1.2
vg1w   g1w    0  3.3
vg1s   g1s    0  3.3
vg1l   g1l    0  3.3
vgs1   gs1    0  0
vgs2   gs2    0  0
vgs5   gs5    0  0
vg3s   g3s    0  1.2
vg3l   g3l    0  1.2
vg4s   g4s    0  0
vg4l   g4l    0  0
.ends activity_source
xdut   activity_source
