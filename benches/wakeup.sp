* hake-rail wake-up: release under 1 mA to the first large phases
* ---------------------------------------------------------------------------
* wakeup.sp    wake-up stage of benches/loadrange.sp alone
* ---------------------------------------------------------------------------
* The release, source and load of the load-range bench, run only as far as
* its wake-up stage needs at a supply inside the range: the 40-period
* window ends near 2.1 us, and where VOUT has not crossed the threshold the
* large parts join 24 full small phases later, near 2.66 us. Where VOUT
* crosses first but the small parts cannot carry the load, the large parts
* join up to 0.6 us after the crossing, near 2.8 to 3.0 us. The run ends
* 3.2 us after release.

.param vin   = 3.3
.param vdd   = 1.2

.param t_release = 50n
.csparam t_release = {t_release}
.csparam t_end     = 3.25u

.include $ROOT/benches/board.inc

* The operating point is taken in power-down, with VOUT discharged.
vpd    pds     0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* Load of benches/loadrange.sp in its wake-up stage: 1 mA wherever VOUT is
* in its band, resistive below about 0.6 V.
bload  vout    0       i = 1m*tanh(v(vout)/0.3)

.control
set num_threads=1
save v(vout) i(vmin) v(pd_p) v(xdut.ph1) v(xdut.ph2) v(xdut.a_seg1)
+ v(xdut.a_seg2) v(xdut.a_seg5) v(xdut.a_s1l) v(xdut.a_s4s) v(xdut.a_s4l)
+ v(xdut.top) v(xdut.bot) v(xdut.cmp) v(xdut.g1w) v(xdut.g1s) v(xdut.g1l)
tran 0.5n $&t_end

* the VIN pin's peak from release to the end
meas tran i_peak  max i(vmin)   from=$&t_release to=$&t_end
let iin_peak_ma = 1e3*i_peak
print iin_peak_ma
write wakeup.raw
.endc
.end
