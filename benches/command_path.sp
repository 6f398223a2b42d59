command path of one output switch segment
* ---------------------------------------------------------------------------
* command_path.sp    clock edge to segment switch gate
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

* supplies; the clock buffer has its own, outside the cycle energy
vvin      vin            0       {vin}
vvdd      vdd            0       {vdd}
vclock    vdd_clock      0       {vdd}
vvout     vout_source    0       1.2
rvout     vout_source    vout    10
vbottom   bottom_source  0       1.25
rbottom   bottom_source  bottom  1k

* clock-like edge: high from 1 ns to 11 ns
vpulse    pulse   0      pulse(0 {vdd} 1n 80p 80p 10n 30n)
rpulse    pulse   drive  200
xclock    clk     drive  vdd_clock  0  sg13g2_buf_2

* enable gate, level shifter, one driver unit, S2 segment of 125 um
xenable   command  clk  vdd  vdd  0  sg13g2_and2_1
xshift    command  shifted  shiftedb  0  vin  vdd  0  level_shifter
xdrive    shifted  gate  vin  0  gate_driver
xswitch   bottom   gate  vout  0  sg13_hv_nmos  w=125u  l=0.45u  ng=25

.control
set num_threads=1
save clk gate vin vdd vout vvin#branch vvdd#branch
tran 5p 25n

* command delays: switch conducting at VOUT + 1.0 V, off at VOUT + 0.3 V
let clk_half = v(vdd)[0] / 2
let gate_on = v(vout)[0] + 1.0
let gate_off = v(vout)[0] + 0.3
meas tran cmd_on   trig v(clk) val=$&clk_half rise=1  targ v(gate) val=$&gate_on  rise=1
meas tran cmd_off  trig v(clk) val=$&clk_half fall=1  targ v(gate) val=$&gate_off fall=1
let t_cmd_on_ns = 1e9 * cmd_on
let t_cmd_off_ns = 1e9 * cmd_off
let t_cmd_ns = 0.5 * (t_cmd_on_ns + t_cmd_off_ns + abs(t_cmd_on_ns - t_cmd_off_ns))

* gate edges, 10 to 90 % of 0 to VIN
let gate_low = 0.1 * v(vin)[0]
let gate_high = 0.9 * v(vin)[0]
meas tran edge_rise  trig v(gate) val=$&gate_low  rise=1  targ v(gate) val=$&gate_high rise=1
meas tran edge_fall  trig v(gate) val=$&gate_high fall=1  targ v(gate) val=$&gate_low  fall=1
let t_edge_ns = 1e9 * 0.5 * (edge_rise + edge_fall + abs(edge_rise - edge_fall))

* energy of one on-off cycle from VIN and VDD
meas tran charge_vin  integ i(vvin) from=0.5n to=24n
meas tran charge_vdd  integ i(vvdd) from=0.5n to=24n
let e_cycle_pj = -1e12 * (v(vin)[0] * charge_vin + v(vdd)[0] * charge_vdd)

* A measure that found nothing leaves its vector undefined, so these
* lines stop the run with an error instead of printing a stale value.
echo "t_cmd_on_ns = $&t_cmd_on_ns"
echo "t_cmd_off_ns = $&t_cmd_off_ns"
echo "t_cmd_ns = $&t_cmd_ns"
echo "t_edge_ns = $&t_edge_ns"
echo "e_cycle_pj = $&e_cycle_pj"
.endc

.end
