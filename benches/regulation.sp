* hake-rail regulation bench: average, ripple and efficiency

.param vin   = 3.3
.param vdd   = 1.2
.param iload = 1m
.csparam iload = {iload}

* The wake-up window ends near 2.03 us; the segment-1 wake path can't carry
* a full load, so the load stays at 0.1 mA until just before then and steps
* up in 100 ns. The large parts join once VOUT has crossed the threshold or
* the small parts have run 24 full phases, 0.6 us after the window at the
* latest, and below the threshold VOUT then settles with R_out COUT. The
* measured window is twelve whole periods from 2.85 us: at ss_hot, 2.7 V,
* 2 mA VOUT is within 2 mV of its final value there (design notes 1.9).
.param t_load    = 2.0u
.param ilight    = {min(iload, 1e-4)}
.csparam t_settled = 2.85u
.csparam t_end     = 3.45u

.include $ROOT/benches/board.inc

* power-down released after the first clock slots
vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
iload  vout    0       pwl(0 {ilight} {t_load} {ilight} {t_load + 100n} {iload})

* Start near the operating point so that the 2 nF output settles within the
* run; the flying capacitor starts at VIN/2.
.ic v(vout)=1.2 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) i(vmin) i(vmdd) v(vin_p) v(vdd_p) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.a_seg1) v(xdut.a_seg2) v(xdut.a_seg5) v(xdut.a_s1l) v(xdut.a_s4s)
+ v(xdut.a_s4l) v(xdut.top) v(xdut.bot) v(xdut.g1w) v(xdut.g1s) v(xdut.g1l)
+ v(xdut.gs1) v(xdut.gs2) v(xdut.gs5) v(xdut.g3s) v(xdut.g3l) v(xdut.g4s)
+ v(xdut.g4l) v(xdut.vfb) v(xdut.vref_f) v(xdut.cmpclk) v(xdut.cmp_raw)
+ v(xdut.cmp) v(xdut.clkg)
* A 0.5 ns step limit. Runs with the extracted core stop with "timestep too
* small" inside a comparator decision; with 0.5 ns in place of 0.9 ns fewer
* of them did, at about the same CPU time (design notes 4.5).
tran 0.5n $&t_end

* averages over the measured window
meas tran vout_avg avg v(vout)               from=$&t_settled to=$&t_end
meas tran vout_max max v(vout)               from=$&t_settled to=$&t_end
meas tran vout_min min v(vout)               from=$&t_settled to=$&t_end
let pw_vin = v(vin_p)*i(vmin)
let pw_vdd = v(vdd_p)*i(vmdd)
meas tran p_vin    avg pw_vin                from=$&t_settled to=$&t_end
meas tran p_vdd    avg pw_vdd                from=$&t_settled to=$&t_end
let ripple_mv      = 1000*(vout_max - vout_min)

* Energy that COUT (2 nF), CFLY (300 pF) and the on-chip VIN decoupling
* (100 pF) took up over the window, from their nominal values: over a few
* periods after a load step it does not average out, and it would otherwise
* count as input power or as output.
* The run ends at t_end, where a find would fall off the last point.
meas tran vout_start find v(vout)            at=$&t_settled
let vfly = v(xdut.top) - v(xdut.bot)
meas tran vfly_start find vfly               at=$&t_settled
meas tran vin_start  find v(vin_p)           at=$&t_settled
let last = length(vfly) - 1
let vout_end = v(vout)[last]
let vfly_end = vfly[last]
let vin_end = v(vin_p)[last]
let e_stored = 1e-9*(vout_end*vout_end - vout_start*vout_start)
+ + 150e-12*(vfly_end*vfly_end - vfly_start*vfly_start)
+ + 50e-12*(vin_end*vin_end - vin_start*vin_start)
let p_stored = e_stored/(t_end - t_settled)
let efficiency_pct = 100*vout_avg*iload/(p_vin + p_vdd - p_stored)
print ripple_mv efficiency_pct

* controller activity and switch stress, read by regulation_activity.py
write regulation.raw
echo "activity window from $&t_settled to $&t_end"
.endc
.end
