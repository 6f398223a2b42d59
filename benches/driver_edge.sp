Output edges of one gate driver unit
* ---------------------------------------------------------------------------
* driver_edge.sp    gate_driver into the 125 um segment
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

vvin      vin            0        {vin}
vvout     vout_source    0        1.2
rvout     vout_source    vout     10
vbottom   bottom_source  0        1.25
rbottom   bottom_source  bottom   1k

* level-shifter-like input: 0 to VIN, 200 ps edges behind 500 ohm
vpulse    pulse   0      pulse(0 {vin} 1n 200p 200p 10n 30n)
rpulse    pulse   in     500

xdrive    in      gate   vin  0  gate_driver
xswitch   bottom  gate   vout  0  sg13_hv_nmos  w=125u  l=0.45u  ng=25

.control
set num_threads=1
save in gate vin
tran 5p 25n

* gate edges, 10 to 90 % of 0 to VIN; the slower of the two
let gate_low = 0.1 * v(vin)[0]
let gate_high = 0.9 * v(vin)[0]
meas tran edge_rise  trig v(gate) val=$&gate_low  rise=1  targ v(gate) val=$&gate_high rise=1
meas tran edge_fall  trig v(gate) val=$&gate_high fall=1  targ v(gate) val=$&gate_low  fall=1
let t_rise_ns = 1e9 * edge_rise
let t_fall_ns = 1e9 * edge_fall
let t_edge_ns = 0.5 * (t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns))
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_edge_ns = $&t_edge_ns"
.endc

.end
