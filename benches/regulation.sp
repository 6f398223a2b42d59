* hake-rail regulation bench: average, ripple and efficiency

.param vin   = 3.3
.param vdd   = 1.2
.param iload = 1m
.csparam iload = {iload}

.include $ROOT/benches/board.inc

* power-down released after the first clock slots
vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
iload  vout    0       {iload}

* Start near the operating point so that the 2 nF output settles within the
* run; the flying capacitor starts at VIN/2.
.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(vin_p) v(vdd_p)
tran 1n 3.02u

* averages over 10 whole switching periods after the wake-up window
meas tran vout_avg avg v(vout)               from=2.52u to=3.02u
meas tran vout_max max v(vout)               from=2.52u to=3.02u
meas tran vout_min min v(vout)               from=2.52u to=3.02u
let pw_vin = v(vin_p)*i(vmin)
let pw_vdd = v(vdd_p)*i(vmdd)
meas tran p_vin    avg pw_vin                from=2.52u to=3.02u
meas tran p_vdd    avg pw_vdd                from=2.52u to=3.02u
let ripple_mv      = 1000*(vout_max - vout_min)
let efficiency_pct = 100*vout_avg*iload/(p_vin + p_vdd)
print ripple_mv efficiency_pct
.endc
.end
