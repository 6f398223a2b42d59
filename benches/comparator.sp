* comparator offset bench: trip points through the divider, ramping up and down

* ---------------------------------------------------------------------------
* comparator.sp    comparator input offset with the divider in front
* ---------------------------------------------------------------------------

.param vdd  = 1.2
.param tclk = 6.25n

* VOUT ramp: flat for tset, up for tramp, back down for tramp
.param vout_lo = {(0.9 - 30m)/0.75}
.param vout_hi = {(0.9 + 30m)/0.75}
.param tset    = 150n
.param tramp   = 375n

* ---------------------------------------------------------------------------
* Supplies, clock and sources
* ---------------------------------------------------------------------------
vdut   vdd     0       {vdd}
vaux   vaux    0       {vdd}

* 160 MHz clock behind 100 ohm with 80 ps edges, inverted by a kit cell
vclk   clks    0       pulse({vdd} 0 {tclk/2} 80p 80p {tclk/2 - 80p} {tclk})
rclk   clks    clkin   100
xclk   clk     clkin   vaux 0  sg13g2_inv_2

* The 2 nF output capacitor of the converter keeps VOUT stiff.
vramp  vramp   0       pwl(0 {vout_lo} {tset} {vout_lo} {tset + tramp} {vout_hi} {tset + 2*tramp} {vout_lo})
rout   vramp   vout    1
cout   vout    0       2n

vref   vrefs   0       0.9
rref   vrefs   vrefin  1k

* ---------------------------------------------------------------------------
* Divider, comparator and its load
* ---------------------------------------------------------------------------
xdiv   vout vrefin vfb vref 0  divider
xdut   vfb vref clk out vdd 0  comparator
xload  loadout out vaux 0      sg13g2_buf_1

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* offset_mv is V(INP) - V(INN) at the trip point, each side averaged over the
* clock period before the deciding strobe: a +3 mV source in series with INP
* moves it by -3 mV. A coarse ramp of 1 mV per strobe finds the trip point;
* the fine ramp then crosses a 5 mV window around it at 0.05 mV per strobe,
* up and down, and the mean of the two trip points cancels the hysteresis
* that kickback leaves on the divider. The window reaches 3.5 mV below the
* coarse trip point because the fast ramp trips about 2 mV late.

.control
set num_threads=1
save v(vfb) v(vref) v(clk) v(out) v(vdd) v(vramp)

* The 50 ps step limit avoids a timestep failure at clkin that met 1 in 30
* mismatch samples at ss_cold.

* coarse ramp, up only
tran 0.1n 525n 0 50p
let half = mean(v(vdd))/2
set vhalf = "$&half"
meas tran tclk1 when v(clk)=$vhalf rise=1
meas tran tclk2 when v(clk)=$vhalf rise=2
meas tran tcoarse when v(out)=$vhalf rise=1 from=150n
let period = tclk2 - tclk1
let tstrobe = tclk1 + floor((tcoarse - tclk1)/period)*period
meas tran vcoarse find v(vramp) at=$&tstrobe
let fine_lo = vcoarse - 3.5m/0.75
let fine_hi = vcoarse + 1.5m/0.75

* fine ramp, up and down
alterparam vout_lo = $&fine_lo
alterparam vout_hi = $&fine_hi
alterparam tramp = 625n
reset
tran 0.1n 1400n 0 50p
let vd = v(vfb) - v(vref)
meas tran tclk1f when v(clk)=$vhalf rise=1
meas tran tclk2f when v(clk)=$vhalf rise=2
meas tran trise when v(out)=$vhalf rise=1 from=150n
meas tran tfall when v(out)=$vhalf fall=1 from=775n
let period = tclk2f - tclk1f
let tup   = tclk1f + floor((trise - tclk1f)/period)*period
let tdown = tclk1f + floor((tfall - tclk1f)/period)*period
let tup0   = tup - period
let tdown0 = tdown - period
meas tran vtrip_up avg vd from=$&tup0 to=$&tup
meas tran vtrip_down avg vd from=$&tdown0 to=$&tdown

let offset_mv     = 1000*(vtrip_up + vtrip_down)/2
let hysteresis_mv = 1000*(vtrip_up - vtrip_down)
print offset_mv hysteresis_mv
.endc
.end
