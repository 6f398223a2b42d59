Decision time of the comparator for 1 mV
* ---------------------------------------------------------------------------
* comparator_decision.sp    comparator alone, +1 mV and -1 mV strobes
* ---------------------------------------------------------------------------

.param vdd  = 1.2
.param tclk = 6.25n
.param vin1 = 1m

vdut   vdd     0       {vdd}
vaux   vaux    0       {vdd}

* 160 MHz clock behind 100 ohm with 80 ps edges, inverted by a kit cell
vclk   clks    0       pulse({vdd} 0 {tclk/2} 80p 80p {tclk/2 - 80p} {tclk})
rclk   clks    clkin   100
xclk   clk     clkin   vaux 0  sg13g2_inv_2

* INP steps between 0.9 V + 1 mV and 0.9 V - 1 mV in each reset half, so the
* strobes alternate in sign; both inputs see 1 kohm of source resistance
vinp   inps    0       pulse({0.9 - vin1} {0.9 + vin1} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rinp   inps    inp     1k
vinn   inns    0       0.9
rinn   inns    inn     1k

xdut   inp inn clk out vdd 0  comparator
xload  loadout out vaux 0     sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(out) v(vdd)
tran 10p 30n

* strobe 3 sees +1 mV and strobe 4 sees -1 mV; the first two settle the latch
let half = mean(v(vdd)) / 2
set vhalf = "$&half"
meas tran tstrobe_up   when v(clk)=$vhalf rise=3
meas tran tstrobe_down when v(clk)=$vhalf rise=4
meas tran tout_up      when v(out)=$vhalf rise=1 from=$&tstrobe_up
meas tran tout_down    when v(out)=$vhalf fall=1 from=$&tstrobe_down
let t_up_ns     = 1e9 * (tout_up - tstrobe_up)
let t_down_ns   = 1e9 * (tout_down - tstrobe_down)
let t_decide_ns = 0.5 * (t_up_ns + t_down_ns + abs(t_up_ns - t_down_ns))
echo "t_up_ns = $&t_up_ns"
echo "t_down_ns = $&t_down_ns"
echo "t_decide_ns = $&t_decide_ns"
.endc

.end
