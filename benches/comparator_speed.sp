* comparator speed bench: decision time for +-1 mV and VDD current at 160 MHz

* ---------------------------------------------------------------------------
* comparator_speed.sp    decision time and supply current of the comparator
* ---------------------------------------------------------------------------

.param vdd  = 1.2
.param tclk = 6.25n
.param vin1 = 1m

* ---------------------------------------------------------------------------
* Supplies, clock and sources
* ---------------------------------------------------------------------------
vdut   vdd     0       {vdd}
vaux   vaux    0       {vdd}

* 160 MHz clock behind 100 ohm with 80 ps edges, inverted by a kit cell
vclk   clks    0       pulse({vdd} 0 {tclk/2} 80p 80p {tclk/2 - 80p} {tclk})
rclk   clks    clkin   100
xclk   clk     clkin   vaux 0  sg13g2_inv_2

* VOUT steps between +1 mV and -1 mV at VFB in each reset half, so the
* strobes alternate between the two inputs and OUT toggles every cycle. The
* compensated divider passes each step to VFB within the reset half.
vstep  vsteps  0       pulse({(0.9 - vin1)/0.75} {(0.9 + vin1)/0.75} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rout   vsteps  vout    1
cout   vout    0       2n

vref   vrefs   0       0.9
rref   vrefs   vrefin  1k

* ---------------------------------------------------------------------------
* Divider, comparator and its load
* ---------------------------------------------------------------------------
xdiv   vout vrefin vfb vref 0  divider
xdut   vfb vref clk out vdd 0  comparator
xload  loadout out vaux 0      sg13g2_buf_1

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Strobes 65 and 66 come three time constants of the divider after the
* start, when the kickback on its nodes has settled; strobe 65 sees +1 mV.
* The current is averaged over the 16 periods from strobe 65 to strobe 81.

.control
set num_threads=1
save v(clk) v(out) v(vdd) i(vdut)
tran 50p 520n
let half = mean(v(vdd))/2
set vhalf = "$&half"
meas tran tstrobe_up when v(clk)=$vhalf rise=65
meas tran tstrobe_down when v(clk)=$vhalf rise=66
meas tran tout_up when v(out)=$vhalf rise=1 from=$&tstrobe_up
meas tran tout_down when v(out)=$vhalf fall=1 from=$&tstrobe_down
meas tran tstrobe_end when v(clk)=$vhalf rise=81
meas tran idut avg i(vdut) from=$&tstrobe_up to=$&tstrobe_end

let t_decide_up_ns   = 1e9*(tout_up - tstrobe_up)
let t_decide_down_ns = 1e9*(tout_down - tstrobe_down)
let t_decide_ns      = t_decide_up_ns
if t_decide_down_ns > t_decide_up_ns
  let t_decide_ns = t_decide_down_ns
end
let i_vdd_ua         = -1e6*idut
print t_decide_up_ns t_decide_down_ns t_decide_ns i_vdd_ua
.endc
.end
