* hake-rail wake-up from power-down under a 1 mA load

.param vin   = 3.3
.param vdd   = 1.2

.include $ROOT/benches/board.inc

* The operating point is taken in power-down (VOUT discharged).
vpd    pds     0       pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* 1.2 kohm draws 1 mA at the regulated output and nothing at 0 V
rload  vout    0       1.2k

.control
set num_threads=1
save v(vout) i(vmin) v(pd_p)

* The run ends once VOUT is inside the band; past 10 us it has missed.
stop when v(vout) > 1.16
tran 1n 10.1u

* release to the first entry into the 4 % band
meas tran t_rel    when v(pd_p)=0.5 fall=1
meas tran t_band   when v(vout)=1.152 rise=1
meas tran i_peak   max i(vmin)              from=50n
let t_wake_us   = 1e6*(t_band - t_rel)
let iin_peak_ma = 1e3*i_peak
print t_wake_us iin_peak_ma
.endc
.end
