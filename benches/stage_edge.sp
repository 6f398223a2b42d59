Gate edges of the segmented switch from its own drivers
* ---------------------------------------------------------------------------
* stage_edge.sp    seg_stage gate edges through the drawn gate nets
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

vvin      vin            0        {vin}
vvout     vout_source    0        1.2
rvout     vout_source    vout     10
vbottom   bottom_source  0        1.25
rbottom   bottom_source  bottom   1k

* level-shifter-like inputs: 0 to VIN, 200 ps edges behind 500 ohm
vpulse    pulse   0      pulse(0 {vin} 1n 200p 200p 10n 30n)
rpulse1   pulse   in1    500
rpulse2   pulse   in2    500
rpulse5   pulse   in5    500

xstage    bottom  vout  in1  in2  in5  gs1  gs2  gs5  vin  0  seg_stage

.control
set num_threads=1
save gs1 gs2 gs5 vin
tran 5p 25n

* gate edges, 10 to 90 % of 0 to VIN; the slowest of the six
let gate_low = 0.1 * v(vin)[0]
let gate_high = 0.9 * v(vin)[0]
meas tran rise1  trig v(gs1) val=$&gate_low  rise=1  targ v(gs1) val=$&gate_high rise=1
meas tran fall1  trig v(gs1) val=$&gate_high fall=1  targ v(gs1) val=$&gate_low  fall=1
meas tran rise2  trig v(gs2) val=$&gate_low  rise=1  targ v(gs2) val=$&gate_high rise=1
meas tran fall2  trig v(gs2) val=$&gate_high fall=1  targ v(gs2) val=$&gate_low  fall=1
meas tran rise5  trig v(gs5) val=$&gate_low  rise=1  targ v(gs5) val=$&gate_high rise=1
meas tran fall5  trig v(gs5) val=$&gate_high fall=1  targ v(gs5) val=$&gate_low  fall=1
* a gate without an edge leaves its pair undefined, and so every figure
let rise12 = 1e9 * 0.5 * (rise1 + rise2 + abs(rise1 - rise2))
let fall12 = 1e9 * 0.5 * (fall1 + fall2 + abs(fall1 - fall2))
let t_rise_ns = 0.5 * (rise12 + 1e9 * rise5 + abs(rise12 - 1e9 * rise5))
let t_fall_ns = 0.5 * (fall12 + 1e9 * fall5 + abs(fall12 - 1e9 * fall5))
let t_edge_ns = 0.5 * (t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns))
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_edge_ns = $&t_edge_ns"
.endc

.end
