Power-down block: VDD-good trip points and VOUT discharge
* ---------------------------------------------------------------------------
* pd_trip.sp    VDD-good trip points and VOUT discharge of pd_block
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvin      vin_source     0        {vin}
rvin      vin_source     vin      0.5

* VDD of the trip block ramps up from 0.2 to 10.2 us and down from 11 to
* 21 us. The detector lags a 2 us ramp by about 70 ns, 40 mV of trip point,
* so the ramps are slow.
vramp     ramp_source    0        pwl(0 0 0.2u 0 10.2u {vdd} 11u {vdd} 21u 0)
rramp     ramp_source    vdd_ramp 0.5

vvdd      vdd_source     0        {vdd}
rvdd      vdd_source     vdd      0.5

* clocks held low behind 50 ohm
vclk      clk_source     0        0
rclk_trip clk_source     clk_trip 50
rclk_dis  clk_source     clk_dis  50

* ---------------------------------------------------------------------------
* Trip block: PD low, enables low, OFF into the ten level shifters
* ---------------------------------------------------------------------------
vpd_trip  pd_trip_source 0        0
rpd_trip  pd_trip_source pd_trip  1k
rvout_trip vout_trip     0        1k

xtrip     pd_trip clk_trip vout_trip vin vdd_ramp 0  0 0
+         0 0 0 0 0 0 0 0 0 0
+         a1w a1s a1l ag1 ag2 ag5 a3s a3l a4s a4l
+         strobe_en clkg_trip cmpclk_trip rst_trip off  0  cmp_trip  pd_block

xls1w     a1w  l1w  lb1w  off  vin vdd_ramp 0  level_shifter
xls1s     a1s  l1s  lb1s  off  vin vdd_ramp 0  level_shifter
xls1l     a1l  l1l  lb1l  off  vin vdd_ramp 0  level_shifter
xlsg1     ag1  lg1  lbg1  off  vin vdd_ramp 0  level_shifter
xlsg2     ag2  lg2  lbg2  off  vin vdd_ramp 0  level_shifter
xlsg5     ag5  lg5  lbg5  off  vin vdd_ramp 0  level_shifter
xls3s     a3s  l3s  lb3s  off  vin vdd_ramp 0  level_shifter
xls3l     a3l  l3l  lb3l  off  vin vdd_ramp 0  level_shifter
xls4s     a4s  l4s  lb4s  off  vin vdd_ramp 0  level_shifter
xls4l     a4l  l4l  lb4l  off  vin vdd_ramp 0  level_shifter

* ---------------------------------------------------------------------------
* Discharge block: PD rises at 0.5 us with VOUT at 1.2 V on the output
* capacitor of a power stage whose switches are all off
* ---------------------------------------------------------------------------
vpd_dis   pd_dis_source  0        pwl(0 0 0.5u 0 0.5001u {vdd})
rpd_dis   pd_dis_source  pd_dis   1k

xdis      pd_dis clk_dis vout_dis vin vdd  0  0 0
+         0 0 0 0 0 0 0 0 0 0
+         b1w b1s b1l bg1 bg2 bg5 b3s b3l b4s b4l
+         strobe_dis clkg_dis cmpclk_dis rst_dis off_dis  0  cmp_dis  pd_block

xstage    vin top bot vout_dis  g1w g1s g1l g3s g3l g4s g4l  0  power_stage
rg1w      vin       g1w  350
rg1s      vin       g1s  350
rg1l      vin       g1l  350
rg3s      vout_dis  g3s  350
rg3l      vout_dis  g3l  350
rg4s      0         g4s  350
rg4l      0         g4l  350

.ic v(vout_dis)=1.2

.control
set num_threads=1
save v(vin) v(vdd_ramp) v(off) v(pd_dis) v(vdd) v(vout_dis)

* The detector flip stops the trapezoidal rule at ss_cold, as in the
* power-sequencing bench.
option method=gear reltol=1e-4
tran 1n 22u

let vin_half = v(vin)[0] / 2
let vdd_half = v(vdd)[0] / 2
set vin_half = "$&vin_half"
set vdd_half = "$&vdd_half"

* OFF falls once VDD is good and rises once it is lost
meas tran t_good      when v(off)=$vin_half fall=1
meas tran t_bad       when v(off)=$vin_half rise=1
meas tran vdd_trip_up find v(vdd_ramp) at=$&t_good
meas tran vdd_trip_dn find v(vdd_ramp) at=$&t_bad
let vdd_hyst_mv = 1e3 * (vdd_trip_up - vdd_trip_dn)

meas tran t_pd        when v(pd_dis)=$vdd_half rise=1
meas tran t_low       when v(vout_dis)=0.05 fall=1
let t_discharge_us = 1e6 * (t_low - t_pd)

echo "vdd_good_v = $&vdd_trip_up"
echo "vdd_bad_v = $&vdd_trip_dn"
echo "vdd_hyst_mv = $&vdd_hyst_mv"
echo "t_discharge_us = $&t_discharge_us"
.endc

.end
