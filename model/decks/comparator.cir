* ---------------------------------------------------------------------------
* comparator.cir    systematic offset and noise of the feedback path
* ---------------------------------------------------------------------------

.param tclk    = 6.25n
.param vout_lo = {(0.9 - 4m)/0.75}
.param vout_hi = {(0.9 + 4m)/0.75}
.param tset    = 150n
.param tramp   = 400n
.param vnoise  = 1

* The strobe comes through a nor2_2 as in the power-down block, from a
* 160 MHz clock behind 50 ohm. VOUT ramps through 1 ohm into 2 nF by 8 mV
* at VFB, up and then down, 0.125 mV per strobe.
vcmp    vdd     0       {vdd}
vclk    clks    0       pulse({vdd} 0 {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk    clks    clkin   50
xclk    clk     clkin   0 vdd 0 sg13g2_nor2_2

vramp   vramp   0       dc {vout_lo} pwl(0 {vout_lo} {tset} {vout_lo} {tset + tramp} {vout_hi} {tset + 2*tramp} {vout_lo})
+       ac {vnoise}
rout    vramp   vout    1
cout    vout    0       2n
vref    vrefs   0       0.9
rref    vrefs   vrefin  1k

xdiv    vout vrefin vfb vref 0 divider
xdut    vfb vref clk out vdd 0 comparator
xload   loadout out clk vdd 0 sg13g2_dlhq_1

.control
set num_threads=1
save v(vfb) v(vref) v(clk) v(out) v(vdd)
tran 0.1n 950n 0 50p

* trip points, V(VFB) - V(VREF) averaged over the period before the
* deciding strobe, up and down; their mean cancels the hysteresis
let half = mean(v(vdd))/2
set vhalf = "$&half"
let vd = v(vfb) - v(vref)
meas tran tclk1 when v(clk)=$vhalf rise=1
meas tran tclk2 when v(clk)=$vhalf rise=2
meas tran trise when v(out)=$vhalf rise=1 from=150n
meas tran tfall when v(out)=$vhalf fall=1 from=550n
let period = tclk2 - tclk1
let tup    = tclk1 + floor((trise - tclk1)/period)*period
let tdown  = tclk1 + floor((tfall - tclk1)/period)*period
let tup0   = tup - period
let tdown0 = tdown - period
meas tran vtrip_up   avg vd from=$&tup0   to=$&tup
meas tran vtrip_down avg vd from=$&tdown0 to=$&tdown
let offset_mv     = 1000*(vtrip_up + vtrip_down)/2
let hysteresis_mv = 1000*(vtrip_up - vtrip_down)
print offset_mv hysteresis_mv
.endc
.end
