* hake-rail load range under mismatch: 0.1 mA, step, 2 mA from the operating point
* ---------------------------------------------------------------------------
* loadrange_mismatch.sp    both ends of the load range in a mismatch sample
* ---------------------------------------------------------------------------
* The mismatch rows judge VOUT in the two windows alone; the wake-up and
* in-rush rows hold at the corners, where benches/loadrange.sp starts from
* power-down. A sample therefore starts near its operating point, as the
* regulation bench does, so that the 40-period wake-up window passes with
* VOUT at the threshold and most phases skipped, and the windows follow the
* window's end instead of the slowest corner's large-part join. Windows,
* step and measurements are those of benches/loadrange.sp: 12 whole periods
* at 0.1 mA, the 0.1 to 2 mA step with a 100 ns edge, 0.7 us of settling
* and 16 whole periods at 2 mA.

.param vin   = 3.3
.param vdd   = 1.2

* Stage times. The wake-up window ends near 2.03 us, and with VOUT above
* the threshold the large parts join there; the light window starts 0.37 us
* later.
.param t_release = 20n
.param t_step    = 3.0u
.csparam t_release  = {t_release}
.csparam t_light_on = 2.4u
.csparam t_step     = {t_step}
.csparam t_full_on  = 3.7u
.csparam t_end      = 4.5u

.include $ROOT/benches/board.inc

vpd    pds     0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* The load of benches/loadrange.sp, at 0.1 mA from the start: the
* segment-1 wake path alone carries it through the wake-up window.
vprog  iprog   0       pwl(0 0.1 {t_step} 0.1 {t_step + 100n} 2)
bload  vout    0       i = 1m*v(iprog)*tanh(v(vout)/0.3)

* near the operating point: VOUT at the threshold, CFLY at VIN/2
.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(vin_p) v(vdd_p) v(pd_p) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.a_seg1) v(xdut.a_seg2) v(xdut.a_seg5) v(xdut.a_s1l) v(xdut.a_s4s)
+ v(xdut.a_s4l) v(xdut.top) v(xdut.bot) v(xdut.g1w) v(xdut.g1s) v(xdut.g1l)
+ v(xdut.gs1) v(xdut.gs2) v(xdut.gs5) v(xdut.g3s) v(xdut.g3l) v(xdut.g4s)
+ v(xdut.g4l) v(xdut.vfb) v(xdut.vref_f) v(xdut.cmpclk) v(xdut.cmp_raw)
+ v(xdut.cmp) v(xdut.clkg)
tran 0.5n $&t_end

* 0.1 mA window
meas tran vout_light avg v(vout)             from=$&t_light_on to=$&t_step
meas tran light_max  max v(vout)             from=$&t_light_on to=$&t_step
meas tran light_min  min v(vout)             from=$&t_light_on to=$&t_step
let ripple_light_mv = 1000*(light_max - light_min)

* step from 0.1 to 2 mA
meas tran step_min   min v(vout)             from=$&t_step to=$&t_full_on
let undershoot_mv = 1000*(vout_light - step_min)

* 2 mA window
meas tran vout_full  avg v(vout)             from=$&t_full_on to=$&t_end
meas tran full_max   max v(vout)             from=$&t_full_on to=$&t_end
meas tran full_min   min v(vout)             from=$&t_full_on to=$&t_end
let ripple_full_mv = 1000*(full_max - full_min)

print ripple_light_mv undershoot_mv ripple_full_mv

write loadrange.raw
echo "activity window light from $&t_light_on to $&t_step"
echo "activity window full from $&t_full_on to $&t_end"
.endc
.end
