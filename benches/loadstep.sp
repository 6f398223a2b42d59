* hake-rail load step, 0.1 to 2 mA with a 100 ns edge

.param vin   = 3.3
.param vdd   = 1.2

.include $ROOT/benches/board.inc

vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

* The step comes 0.17 us after the wake-up window ends near 2.03 us.
xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
iload  vout    0       pwl(0 0.1m 2.2u 0.1m 2.3u 2m)

.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout)
tran 1n 2.7u

* undershoot below the light-load average
meas tran vout_light avg v(vout)             from=2.1u to=2.2u
meas tran vout_low   min v(vout)             from=2.2u to=2.7u
let undershoot_mv = 1000*(vout_light - vout_low)
print undershoot_mv
.endc
.end
