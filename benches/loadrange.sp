* hake-rail load range: wake-up under 1 mA, 0.1 mA, step, 2 mA
* ---------------------------------------------------------------------------
* loadrange.sp    wake-up and both ends of the load range in one run
* ---------------------------------------------------------------------------

.param vin   = 3.3
.param vdd   = 1.2

* Stage times. The wake-up window ends 40 periods after the release
* synchroniser, near 2.1 us; the large parts join 24 full small phases
* later at the latest, near 2.66 us, and VOUT enters its band near 3.03 us
* (ss_hot, 2.7 V), so the 1 mA stage runs to 3.2 us. The light window holds
* 12 whole periods and the full-load one 16, because the bang-bang loop at
* 2 mA has shown limit cycles of up to 15 periods. The full-load window
* starts 0.6 us after the step edge: at ss_hot, 2.7 V VOUT is then within
* 3 mV of its value 1.5 us later.
.param t_release = 50n
.param t_light   = 3.2u
.param t_step    = 4.0u
.csparam t_release  = {t_release}
.csparam t_light    = {t_light}
.csparam t_light_on = 3.4u
.csparam t_step     = {t_step}
.csparam t_full_on  = 4.7u
.csparam t_end      = 5.5u

.include $ROOT/benches/board.inc

* The operating point is taken in power-down, with VOUT discharged.
vpd    pds     0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* Load: the programmed current (1 V per mA on iprog) above about 0.6 V, and
* resistive below, so that the wake-up starts from 0 V under a load that is
* 1 mA wherever VOUT is in its band (tanh(1.152/0.3) = 0.999).
vprog  iprog   0       pwl(0 1 {t_light} 1 {t_light + 100n} 0.1 {t_step} 0.1 {t_step + 100n} 2)
bload  vout    0       i = 1m*v(iprog)*tanh(v(vout)/0.3)

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(vin_p) v(vdd_p) v(pd_p) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.a_seg1) v(xdut.a_seg2) v(xdut.a_seg5) v(xdut.a_s1l) v(xdut.a_s4s)
+ v(xdut.a_s4l) v(xdut.top) v(xdut.bot) v(xdut.g1w) v(xdut.g1s) v(xdut.g1l)
+ v(xdut.gs1) v(xdut.gs2) v(xdut.gs5) v(xdut.g3s) v(xdut.g3l) v(xdut.g4s)
+ v(xdut.g4l) v(xdut.vfb) v(xdut.vref_f) v(xdut.cmpclk) v(xdut.cmp_raw)
+ v(xdut.cmp) v(xdut.clkg)
tran 0.5n $&t_end

* wake-up: release to the first entry into the 4 % band, and the VIN peak
* over the whole wake-up stage, past the window and the first large phases
meas tran t_rel    when v(pd_p)=0.5 fall=1
meas tran t_band   when v(vout)=1.152 rise=1
meas tran i_peak   max i(vmin)               from=$&t_release to=$&t_light
let t_wake_us   = 1e6*(t_band - t_rel)
let iin_peak_ma = 1e3*i_peak

* 0.1 mA window
meas tran vout_light avg v(vout)             from=$&t_light_on to=$&t_step
meas tran light_max  max v(vout)             from=$&t_light_on to=$&t_step
meas tran light_min  min v(vout)             from=$&t_light_on to=$&t_step
let ripple_light_mv = 1000*(light_max - light_min)

* step from 0.1 to 2 mA: the dip below the light-load average before the
* full-load window
meas tran step_min   min v(vout)             from=$&t_step to=$&t_full_on
let undershoot_mv = 1000*(vout_light - step_min)

* 2 mA window
meas tran vout_full  avg v(vout)             from=$&t_full_on to=$&t_end
meas tran full_max   max v(vout)             from=$&t_full_on to=$&t_end
meas tran full_min   min v(vout)             from=$&t_full_on to=$&t_end
let ripple_full_mv = 1000*(full_max - full_min)

print t_wake_us iin_peak_ma ripple_light_mv undershoot_mv ripple_full_mv

* controller activity and comparator trip point in both windows, read by
* regulation_activity.py and threshold.py
write loadrange.raw
echo "activity window light from $&t_light_on to $&t_step"
echo "activity window full from $&t_full_on to $&t_end"
.endc
.end
