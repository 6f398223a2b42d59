* ---------------------------------------------------------------------------
* gates.cir    VIN and VDD charge of each switch part per on-off cycle
* ---------------------------------------------------------------------------

.param vout_nom = 1.2
.param t_on     = 2n
.param t_phase  = 18.75n

* xmu below 0.5 damps the trapezoidal rule's ringing on the large gate
* nets: with the drawn core from its merged extraction, the plain rule
* stopped at the first enable edge at tt, 3.3 V with "timestep too small"
* on the S4 large gate (design notes 4.5), as the full circuit did before.
.option xmu=0.4

* Each chain is level shifter, gate driver and switch part, as in the top
* level, with a VIN and a VDD source of its own. The power switches sit at
* their on-state voltages (S1 drains at VIN, S3 at VOUT, S4 at 0, segments
* at VOUT), so each cycle pays the full channel charge. The S3 drivers
* return to VOUT through sources of their own.
vvout   vout    0       {vout_nom}
vtop1   top1    0       {vin}
vtop3   top3    0       {vout_nom}
vbot2   bot2    0       {vout_nom}
vbot4   bot4    0       0

* enable, VDD domain, through the output resistance of an and2_1
venable enable_s 0      pulse(0 {vdd} {t_on} 100p 100p {t_phase - 100p} 50n)
renable enable_s enable 2k

* ---------------------------------------------------------------------------
* Chains
* ---------------------------------------------------------------------------
vin_s1s  vin_s1s  0 {vin}
vdd_s1s  vdd_s1s  0 {vdd}
xls_s1s  enable l_s1s lb_s1s 0 vin_s1s vdd_s1s 0 level_shifter
xdr_s1s  lb_s1s g_s1s vin_s1s 0 gate_driver
xps_s1s  vin_s1s top1 bot2 vout vin_s1s g_s1s vin_s1s vout vout 0 0 0 power_stage

vin_s1l  vin_s1l  0 {vin}
vdd_s1l  vdd_s1l  0 {vdd}
xls_s1l  enable l_s1l lb_s1l 0 vin_s1l vdd_s1l 0 level_shifter
xdr_s1l  lb_s1l g_s1l vin_s1l 0 gate_driver_large
xps_s1l  vin_s1l top1 bot2 vout vin_s1l vin_s1l g_s1l vout vout 0 0 0 power_stage

vin_s3s  vin_s3s  0 {vin}
vdd_s3s  vdd_s3s  0 {vdd}
xls_s3s  enable l_s3s lb_s3s 0 vin_s3s vdd_s3s 0 level_shifter
vret_s3s ret_s3s 0 {vout_nom}
xdr_s3s  l_s3s g_s3s vin_s3s ret_s3s gate_driver
xps_s3s  vin_s3s top3 bot4 vout vin_s3s vin_s3s vin_s3s g_s3s vout 0 0 0 power_stage

vin_s3l  vin_s3l  0 {vin}
vdd_s3l  vdd_s3l  0 {vdd}
xls_s3l  enable l_s3l lb_s3l 0 vin_s3l vdd_s3l 0 level_shifter
vret_s3l ret_s3l 0 {vout_nom}
xdr_s3l  l_s3l g_s3l vin_s3l ret_s3l gate_driver_large
xps_s3l  vin_s3l top3 bot4 vout vin_s3l vin_s3l vin_s3l vout g_s3l 0 0 0 power_stage

vin_s4s  vin_s4s  0 {vin}
vdd_s4s  vdd_s4s  0 {vdd}
xls_s4s  enable l_s4s lb_s4s 0 vin_s4s vdd_s4s 0 level_shifter
xdr_s4s  l_s4s g_s4s vin_s4s 0 gate_driver
xps_s4s  vin_s4s top3 bot4 vout vin_s4s vin_s4s vin_s4s vout vout g_s4s 0 0 power_stage

vin_s4l  vin_s4l  0 {vin}
vdd_s4l  vdd_s4l  0 {vdd}
xls_s4l  enable l_s4l lb_s4l 0 vin_s4l vdd_s4l 0 level_shifter
xdr_s4l  l_s4l g_s4l vin_s4l 0 gate_driver_large
xps_s4l  vin_s4l top3 bot4 vout vin_s4l vin_s4l vin_s4l vout vout 0 g_s4l 0 power_stage

vin_seg1 vin_seg1 0 {vin}
vdd_seg1 vdd_seg1 0 {vdd}
xls_seg1 enable l_seg1 lb_seg1 0 vin_seg1 vdd_seg1 0 level_shifter
xdr_seg1 l_seg1 g_seg1 vin_seg1 0 gate_driver
xsw_seg1 bot2 vout g_seg1 0 0 0 seg_switch

vin_seg2 vin_seg2 0 {vin}
vdd_seg2 vdd_seg2 0 {vdd}
xls_seg2 enable l_seg2 lb_seg2 0 vin_seg2 vdd_seg2 0 level_shifter
xdr_seg2 l_seg2 g_seg2 vin_seg2 0 gate_driver
xsw_seg2 bot2 vout 0 g_seg2 0 0 seg_switch

vin_seg5 vin_seg5 0 {vin}
vdd_seg5 vdd_seg5 0 {vdd}
xls_seg5 enable l_seg5 lb_seg5 0 vin_seg5 vdd_seg5 0 level_shifter
xdr_seg5 l_seg5 g_seg5 vin_seg5 0 gate_driver
xsw_seg5 bot2 vout 0 0 g_seg5 0 seg_switch

.control
set num_threads=1
save i(vin_s1s) i(vin_s1l) i(vin_s3s) i(vin_s3l) i(vin_s4s) i(vin_s4l)
+ i(vin_seg1) i(vin_seg2) i(vin_seg5)
+ i(vdd_s1s) i(vdd_s1l) i(vdd_s3s) i(vdd_s3l) i(vdd_s4s) i(vdd_s4l)
+ i(vdd_seg1) i(vdd_seg2) i(vdd_seg5) i(vret_s3s) i(vret_s3l)
tran 50p 50n

* charge drawn over one whole on-off cycle, in pC
foreach part s1s s1l s3s s3l s4s s4l seg1 seg2 seg5
  let q_vin = -1e12*integ(i(vin_$part))
  let q_vdd = -1e12*integ(i(vdd_$part))
  let q_vin_end = q_vin[length(q_vin) - 1]
  let q_vdd_end = q_vdd[length(q_vdd) - 1]
  echo "q_vin_$part = $&q_vin_end"
  echo "q_vdd_$part = $&q_vdd_end"
end
foreach part s3s s3l
  let q_ret = 1e12*integ(i(vret_$part))
  let q_ret_end = q_ret[length(q_ret) - 1]
  echo "q_ret_$part = $&q_ret_end"
end
.endc
.end
