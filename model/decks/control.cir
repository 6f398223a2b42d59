* ---------------------------------------------------------------------------
* control.cir    control-rail current of the clocked blocks and the divider
* ---------------------------------------------------------------------------

.param vout_nom = 1.2

* The power-down block, phase generator, divider and comparator as in the
* top level (the release synchroniser is a flop of the controller, whose
* power is the routed report's), clocked at 160 MHz with every switch enable
* low, once with the strobe enabled in every slot and once with it off. The
* phase generator leaves reset with ARST_N, as the controller's synchronised
* reset would two edges later. The enable gates the clock ahead of the
* strobe delay cells, so the charge of one strobe is the comparator's, from
* a VDD source of its own, plus what the two runs' VDD currents differ by in
* one slot. VOUT sits 20 mV under the threshold, so each strobe decides the
* same way.
vvin    vin     0       {vin}
vvdd    vdd     0       {vdd}
vvddc   vdd_cmp 0       {vdd}
vvout   vout    0       {vout_nom - 20m}
vsen    sen     0       {vdd}

vclk    clks    0       pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk    clks    clk     50
vpd     pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd     pds     pd      1k
vref    vrefs   0       0.9
rref    vrefs   vrefin  1k

xpd     pd clk vout vin vdd 0 ph1 ph2
+       0 0 0 0 0 0 0 0 0 0
+       a_s1w a_s1s a_s1l a_seg1 a_seg2 a_seg5 a_s3s a_s3l a_s4s a_s4l
+       sen clkg cmpclk arst_n off cmp_raw cmp pd_block
xpg     clkg arst_n ph1 ph2 vdd 0 phase_gen
xdiv    vout vrefin vfb vref_f 0 divider
xcmp    vfb vref_f cmpclk cmp_raw vdd_cmp 0 comparator

* two whole periods after release, 16 strobes, then the same with no strobe
.control
set num_threads=1
save i(vvdd) i(vvddc) i(vvin) i(vvout)

* The 50 ps step limit avoids a timestep failure at 0.09 us at ss_cold,
* 3.6 V; 50 ps and 20 ps agree within 0.5 % there.
tran 100p 150n 0 50p
meas tran i_vdd_on avg i(vvdd)  from=50n to=150n
meas tran i_cmp    avg i(vvddc) from=50n to=150n
meas tran i_vin    avg i(vvin)  from=50n to=150n
meas tran i_vout   avg i(vvout) from=50n to=150n
alter vsen dc = 0
tran 100p 150n 0 50p
meas tran i_vdd    avg i(vvdd)  from=50n to=150n
let i_vdd_clock_ua  = -1e6*i_vdd
let q_strobe_pc     = -1e12*(tran1.i_cmp + tran1.i_vdd_on - i_vdd)*6.25n
let i_vin_static_ua = -1e6*tran1.i_vin
let i_divider_ua    = -1e6*tran1.i_vout
print i_vdd_clock_ua q_strobe_pc i_vin_static_ua i_divider_ua
.endc
.end
