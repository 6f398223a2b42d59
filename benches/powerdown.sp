* hake-rail power-down entry, VOUT discharge and power-down current

.param vin   = 3.6
.param vdd   = 1.2

.include $ROOT/benches/board.inc

* Released at 20 ns, asserted again 10 ns into phase 1 of period 20, while
* the converter conducts; the clock keeps running throughout.
vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0 1.0401u 0 1.0402u {vdd})
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(pd_p)
tran 1n 5.3u

* discharge time from PD to VOUT below 50 mV
meas tran t_pd   when v(pd_p)=0.5 rise=1
meas tran t_low  when v(vout)=0.05 fall=1
let t_discharge_us = 1e6*(t_low - t_pd)

* current over the last 80 clock periods, after the slowest discharge
* (3.6 us at ss_hot)
let i_vin = 1e6*i(vmin)
let i_vdd = 1e6*i(vmdd)
meas tran i_vin_ua avg i_vin                 from=4.8u to=5.3u
meas tran i_vdd_ua avg i_vdd                 from=4.8u to=5.3u
let i_total_ua = i_vin_ua + i_vdd_ua
print t_discharge_us i_total_ua
.endc
.end
