* hake-rail load step, 0.1 to 2 mA with a 100 ns edge

.param vin   = 3.3
.param vdd   = 1.2

.include $ROOT/benches/board.inc

vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
iload  vout    0       pwl(0 0.1m 2.32u 0.1m 2.42u 2m)

.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout)
tran 1n 2.82u

* undershoot below the light-load average
meas tran vout_light avg v(vout)             from=2.12u to=2.32u
meas tran vout_low   min v(vout)             from=2.32u to=2.82u
let undershoot_mv = 1000*(vout_light - vout_low)
print undershoot_mv
.endc
.end
