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
* VOUT is fed through 0.1 ohm because 1 ohm into the 2 nF gave a 2 ns time
* constant, and the strobe 1.6 ns after the step then saw about a tenth of it.
vstep  vsteps  0       pulse({(0.9 - vin1)/0.75} {(0.9 + vin1)/0.75} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rout   vsteps  vout    0.1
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
* Each OUT edge is looked for only within its own clock period, so that a
* missed or wrong decision fails the run instead of being timed from a later
* strobe. The current is averaged over the 16 periods from strobe 65 to 81.

.control
set num_threads=1
save v(clk) v(out) v(vdd) i(vdut)

* The 20 ps step limit avoids a timestep failure at clkin at ff_cold, which
* 50 ps did not.
tran 20p 520n 0 20p
let half = mean(v(vdd))/2
set vhalf = "$&half"
meas tran tstrobe_up when v(clk)=$vhalf rise=65
meas tran tstrobe_down when v(clk)=$vhalf rise=66
meas tran tstrobe_next when v(clk)=$vhalf rise=67
meas tran tstrobe_end when v(clk)=$vhalf rise=81
meas tran tout_up when v(out)=$vhalf rise=1 from=$&tstrobe_up to=$&tstrobe_down
meas tran tout_down when v(out)=$vhalf fall=1 from=$&tstrobe_down to=$&tstrobe_next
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
