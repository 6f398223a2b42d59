On-resistance of each power-stage switch part
* ---------------------------------------------------------------------------
* stage_resistance.sp    on-resistance of each power-stage switch part
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvin      vin_source     0        {vin}
rvin      vin_source     vin      0.5
vvout     vout_source    0        1.2
rvout     vout_source    vout     1

* ---------------------------------------------------------------------------
* One stage per switch part, that part on and every other part off
* ---------------------------------------------------------------------------
* Each gate is held through the driver's 350 ohm output resistor. An S1
* part is on at 0 V and off at VIN, an S3 part on at VIN and off at VOUT,
* an S4 part on at VIN and off at 0 V.

.subckt stage_part vin vout top bot g1w g1s g1l g3s g3l g4s g4l
xstage  vin top bot vout  g1w_d g1s_d g1l_d g3s_d g3l_d g4s_d g4l_d  0  power_stage
rg1w    g1w  g1w_d  350
rg1s    g1s  g1s_d  350
rg1l    g1l  g1l_d  350
rg3s    g3s  g3s_d  350
rg3l    g3l  g3l_d  350
rg4s    g4s  g4s_d  350
rg4l    g4l  g4l_d  350
.ends stage_part

*         vin vout top      bot      g1w g1s g1l g3s  g3l  g4s g4l
xs1w      vin vout top_s1w  bot_s1w  0   vin vin vout vout 0   0    stage_part
xs1s      vin vout top_s1s  bot_s1s  vin 0   vin vout vout 0   0    stage_part
xs1l      vin vout top_s1l  bot_s1l  vin vin 0   vout vout 0   0    stage_part
xs3s      vin vout top_s3s  bot_s3s  vin vin vin vin  vout 0   0    stage_part
xs3l      vin vout top_s3l  bot_s3l  vin vin vin vout vin  0   0    stage_part
xs4s      vin vout top_s4s  bot_s4s  vin vin vin vout vout vin 0    stage_part
xs4l      vin vout top_s4l  bot_s4l  vin vin vin vout vout 0   vin  stage_part

* 2 mA through each part: out of TOP for S1, into TOP for S3, into BOT for S4
.param iswitch = 2m
is1w      top_s1w  0        {iswitch}
is1s      top_s1s  0        {iswitch}
is1l      top_s1l  0        {iswitch}
is3s      vin      top_s3s  {iswitch}
is3l      vin      top_s3l  {iswitch}
is4s      vin      bot_s4s  {iswitch}
is4l      vin      bot_s4l  {iswitch}

.control
set num_threads=1
op

let iswitch = 2e-3
let r_s1w_ohm = (v(vin) - v(top_s1w)) / iswitch
let r_s1s_ohm = (v(vin) - v(top_s1s)) / iswitch
let r_s1l_ohm = (v(vin) - v(top_s1l)) / iswitch
let r_s3s_ohm = (v(top_s3s) - v(vout)) / iswitch
let r_s3l_ohm = (v(top_s3l) - v(vout)) / iswitch
let r_s4s_ohm = v(bot_s4s) / iswitch
let r_s4l_ohm = v(bot_s4l) / iswitch

echo "r_s1w_ohm = $&r_s1w_ohm"
echo "r_s1s_ohm = $&r_s1s_ohm"
echo "r_s1l_ohm = $&r_s1l_ohm"
echo "r_s3s_ohm = $&r_s3s_ohm"
echo "r_s3l_ohm = $&r_s3l_ohm"
echo "r_s4s_ohm = $&r_s4s_ohm"
echo "r_s4l_ohm = $&r_s4l_ohm"
.endc

.end
