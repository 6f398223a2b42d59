Strobe timing against the command path and the comparator decision
* ---------------------------------------------------------------------------
* strobe_timing.sp    switch-gate edge to strobe, strobe to sampling edge
* ---------------------------------------------------------------------------

.param vdd  = 1.2  vin = 3.3
.param tclk = 6.25n
.param vin1 = 1m

* ---------------------------------------------------------------------------
* Supplies, clock and sources
* ---------------------------------------------------------------------------
vvin   vin     0       {vin}
vvdd   vdd     0       {vdd}
vpd    pd      0       0

* 160 MHz clock behind 50 ohm with 100 ps edges, as on the board
vclk   clks    0       pulse(0 {vdd} 0 100p 100p 3.025n {tclk})
rclk   clks    clk     50

* VOUT steps between +1 mV and -1 mV at VFB early in every slot, so that
* OUT toggles on every strobe. The step settles at VFB within 1 ns.
vstep  vsteps  0       pulse({(0.9 - vin1)/0.75} {(0.9 + vin1)/0.75} 0.6n 100p 100p {tclk - 100p} {2*tclk})
rout   vsteps  vout    0.1
cout   vout    0       2n

vref   vrefs   0       0.9
rref   vrefs   vrefin  1k

* segment 1 conducts from a BOT held near VOUT
vbot   bots    0       1.25
rbot   bots    bot     1k

* ---------------------------------------------------------------------------
* Clock stop, strobe gate, enable gating and output latch
* ---------------------------------------------------------------------------
* Every slot is strobed. Segment 1 turns on and off in turn, from a
* toggling flop on CLKG in place of the controller's enable flop.
xpd    pd clk vout vin vdd 0 vdd 0
+      0 0 0 en_seg1 0 0 0 0 0 0
+      a_s1w a_s1s a_s1l a_seg1 a_seg2 a_seg5 a_s3s a_s3l a_s4s a_s4l
+      vdd clkg cmpclk arst_n off cmp_raw cmp pd_block

xen    en_seg1 clkg    en_next vdd vdd 0  sg13g2_dfrbpq_1
xeni   en_next en_seg1 vdd 0              sg13g2_inv_1

* controller inputs and wiring, as in the macro
xclkin clk_ctl clkg    vdd 0   sg13g2_buf_1
xcmpin cmp_ctl cmp     vdd 0   sg13g2_buf_1
xwclk  clkg    0       cparasitic c=20f
xwcmp  cmp     0       cparasitic c=10f

* ---------------------------------------------------------------------------
* Command path of segment 1
* ---------------------------------------------------------------------------
xls    a_seg1  l_seg1  lb_seg1 off vin vdd 0  level_shifter
xdrv   l_seg1  gs1     vin 0                  gate_driver
xseg   bot vout gs1 0 0 0                     seg_switch
xwg1   gs1     0       cparasitic c=20f

* ---------------------------------------------------------------------------
* Divider and comparator
* ---------------------------------------------------------------------------
xdiv   vout vrefin vfb vref_f 0               divider
xcmp   vfb vref_f cmpclk cmp_raw vdd 0        comparator
xwfb   vfb     0       cparasitic c=10f

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Slots 66 and 67 come three time constants of the divider after the start,
* when the kickback on its nodes has settled. The gate edge of a slot is
* the segment conducting (VOUT + 1.0 V, rising) or off (VOUT + 0.3 V,
* falling), and the strobe delay is the shorter of the two slots'. The
* decision is taken at CMP, the latch output that the controller reads, so
* the margin holds the latch's own delay. Each CMP edge is looked for only
* before the next strobe, so a wrong or missing decision fails the run.

.control
set num_threads=1
save v(clkg) v(cmpclk) v(cmp) v(gs1) v(vout) v(vdd)

* 20 ps step limit, as in the comparator speed bench
tran 20p 440n 0 20p

let half = mean(v(vdd)) / 2
let gate_on = mean(v(vout)) + 1.0
let gate_off = mean(v(vout)) + 0.3
set vhalf = "$&half"
meas tran slot_a when v(clkg)=$vhalf rise=66
meas tran slot_b when v(clkg)=$vhalf rise=67
meas tran slot_c when v(clkg)=$vhalf rise=68

* gate edges and the strobe after each
meas tran gate_up   when v(gs1)=$&gate_on  rise=1 from=$&slot_a to=$&slot_c
meas tran gate_down when v(gs1)=$&gate_off fall=1 from=$&slot_a to=$&slot_c
meas tran strobe_up   when v(cmpclk)=$vhalf rise=1 from=$&gate_up
meas tran strobe_down when v(cmpclk)=$vhalf rise=1 from=$&gate_down

* decisions of the strobes in slots a and b, sampled on the next CLKG edge
meas tran strobe_a when v(cmpclk)=$vhalf rise=1 from=$&slot_a
meas tran strobe_b when v(cmpclk)=$vhalf rise=1 from=$&slot_b
meas tran strobe_c when v(cmpclk)=$vhalf rise=1 from=$&slot_c
meas tran decide_a when v(cmp)=$vhalf cross=1 from=$&strobe_a to=$&strobe_b
meas tran decide_b when v(cmp)=$vhalf cross=1 from=$&strobe_b to=$&strobe_c

let delay_up_ns   = 1e9 * (strobe_up - gate_up)
let delay_down_ns = 1e9 * (strobe_down - gate_down)
let strobe_delay_ns = delay_up_ns
if delay_down_ns < delay_up_ns
  let strobe_delay_ns = delay_down_ns
end
let margin_a_ns = 1e9 * (slot_b - decide_a)
let margin_b_ns = 1e9 * (slot_c - decide_b)
let strobe_margin_ns = margin_a_ns
if margin_b_ns < margin_a_ns
  let strobe_margin_ns = margin_b_ns
end
let t_strobe_ns = 1e9 * (strobe_a - slot_a)
let t_decide_a_ns = 1e9 * (decide_a - strobe_a)
let t_decide_b_ns = 1e9 * (decide_b - strobe_b)
print delay_up_ns delay_down_ns t_strobe_ns t_decide_a_ns t_decide_b_ns
print strobe_delay_ns strobe_margin_ns
.endc

.end
