level shifter delay and static current
* ---------------------------------------------------------------------------
* level_shifter.sp    level shifter delay and static current
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

* supplies
vvin      vin            0       {vin}
vvdd      vdd            0       {vdd}
vvout     vout_source    0       1.2
rvout     vout_source    vout    10
vtop      top_source     0       {vin - 0.1}
rtop      top_source     top     1k
vbottom   bottom_source  0       1.25
rbottom   bottom_source  bottom  1k

* shifter supplies, sensed for the static current
vsense_vin  vin  vin_shifter  0
vsense_vdd  vdd  vdd_shifter  0

* input: high from 2 ns to 22 ns
vpulse    pulse   0      pulse(0 {vdd} 2n 80p 80p 20n 50n)
rpulse    pulse   drive  200
xbuffer   in      drive  vdd  0  sg13g2_buf_2

xdut      in  out  outb  0  vin_shifter  vdd_shifter  0  level_shifter

* loads: one driver unit on each output, each with its switch gate
xdrive    out   gate      vin  0  gate_driver
xdriveb   outb  gateb     vin  0  gate_driver
* S2 segment, 125 um
xs2       bottom  gate   vout  0    sg13_hv_nmos  w=125u  l=0.45u  ng=25
* S1 small part, 100 um
xs1       top     gateb  vin   vin  sg13_hv_pmos  w=100u  l=0.5u   ng=20

.control
set num_threads=1
save in out outb vin vdd vsense_vin#branch vsense_vdd#branch
tran 5p 42n

* delays, input 50 % to the later of the two outputs at 50 %
let vdd_half = v(vdd)[0] / 2
let vin_half = v(vin)[0] / 2
meas tran rise_out   trig v(in) val=$&vdd_half rise=1  targ v(out)  val=$&vin_half rise=1
meas tran rise_outb  trig v(in) val=$&vdd_half rise=1  targ v(outb) val=$&vin_half fall=1
meas tran fall_out   trig v(in) val=$&vdd_half fall=1  targ v(out)  val=$&vin_half fall=1
meas tran fall_outb  trig v(in) val=$&vdd_half fall=1  targ v(outb) val=$&vin_half rise=1
let ls_delay_rise_ns = 1e9 * 0.5 * (rise_out + rise_outb + abs(rise_out - rise_outb))
let ls_delay_fall_ns = 1e9 * 0.5 * (fall_out + fall_outb + abs(fall_out - fall_outb))
let ls_delay_ns = 0.5 * (ls_delay_rise_ns + ls_delay_fall_ns + abs(ls_delay_rise_ns - ls_delay_fall_ns))

* static current, IN held high and held low
meas tran vin_high  avg i(vsense_vin) from=16n to=21n
meas tran vdd_high  avg i(vsense_vdd) from=16n to=21n
meas tran vin_low   avg i(vsense_vin) from=36n to=41n
meas tran vdd_low   avg i(vsense_vdd) from=36n to=41n
let static_high = vin_high + vdd_high
let static_low = vin_low + vdd_low
let i_static_na = 1e9 * 0.5 * (static_high + static_low + abs(static_high - static_low))

* A measure that found nothing leaves its vector undefined, so these
* lines stop the run with an error instead of printing a stale value.
echo "ls_delay_rise_ns = $&ls_delay_rise_ns"
echo "ls_delay_fall_ns = $&ls_delay_fall_ns"
echo "ls_delay_ns = $&ls_delay_ns"
echo "i_static_na = $&i_static_na"
.endc

.end
