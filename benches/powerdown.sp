* hake-rail power-down entry, VOUT discharge and power-down current

.param vin   = 3.6
.param vdd   = 1.2

.include $ROOT/benches/board.inc

* Released at 20 ns and asserted again at 45 ns, inside the first phase 1,
* while segment 1 and the S1 wake part conduct (s1_drive_at_pd_v near VIN at
* every corner); the clock keeps running throughout.
vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0 45n 0 45.1n {vdd})
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* VOUT starts 20 mV below the threshold, so that the first phase conducts
* at every corner and the discharge starts from the top of the band; from
* 1.2 V every phase after the first was skipped.
.ic v(vout)=1.18 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(pd_p) v(vin_p) v(xdut.g1w)
tran 1n 4.8u

* discharge time from PD to VOUT below 50 mV, and the S1 wake gate drive
* as PD rises (above VIN/2 while S1 conducts)
meas tran t_pd   when v(pd_p)=0.5 rise=1
meas tran t_low  when v(vout)=0.05 fall=1
let t_discharge_us = 1e6*(t_low - t_pd)
let s1_drive = v(vin_p) - v(xdut.g1w)
meas tran s1_drive_at_pd_v find s1_drive at=$&t_pd

* current over the last 80 clock periods, 0.7 us after the slowest
* discharge ends (3.54 us at ss_hot)
let i_vin = 1e6*i(vmin)
let i_vdd = 1e6*i(vmdd)
meas tran i_vin_ua avg i_vin                 from=4.3u to=4.8u
meas tran i_vdd_ua avg i_vdd                 from=4.3u to=4.8u
let i_total_ua = i_vin_ua + i_vdd_ua
print t_discharge_us i_total_ua s1_drive_at_pd_v
.endc
.end
