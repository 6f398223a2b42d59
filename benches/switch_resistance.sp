On-resistance of the segmented switch
* ---------------------------------------------------------------------------
* switch_resistance.sp    seg_switch with every segment on
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

* gates held at VIN through the driver's output resistance
vvin      vin            0        {vin}
rgs1      vin            gs1      350
rgs2      vin            gs2      350
rgs5      vin            gs5      350

* 2 mA from BOT to VOUT, VOUT held at 1.2 V
vvout     vout_source    0        1.2
rvout     vout_source    vout     1
ibottom   0              bottom_feed  2m
vsense    bottom_feed    bottom   0

xswitch   bottom  vout  gs1  gs2  gs5  0  seg_switch

.control
set num_threads=1
op

* resistance from BOT to VOUT at the measured current
let r_on_ohm = (v(bottom) - v(vout)) / i(vsense)
echo "r_on_ohm = $&r_on_ohm"
.endc

.end
