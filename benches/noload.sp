* hake-rail enabled no-load current

.param vin   = 3.3
.param vdd   = 1.2

.include $ROOT/benches/board.inc

vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* Start at the regulated output; only the divider loads it.
.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd)
tran 1n 3.02u

* 10 whole switching periods after the wake-up window
let i_vin = 1e6*i(vmin)
let i_vdd = 1e6*i(vmdd)
meas tran i_vin_ua avg i_vin                 from=2.52u to=3.02u
meas tran i_vdd_ua avg i_vdd                 from=2.52u to=3.02u
meas tran vout_nl  avg v(vout)               from=2.52u to=3.02u
let i_total_ua = i_vin_ua + i_vdd_ua
print i_total_ua
.endc
.end
