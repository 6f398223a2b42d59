Feedback divider ratio and step response into the comparator input
* ---------------------------------------------------------------------------
* divider_step.sp    divider ratio and VFB step into the comparator
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3
.param vstep = 60m

* A 5 % step and a tight reltol put 0.1 % of the step well above the
* solver's tolerance.
.option reltol=1e-5

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
vvdd      vdd            0        {vdd}

* VOUT steps up at 20 ns with a 100 ps edge, through 0.1 ohm
vvout     vout_source    0        pwl(0 1.2 20n 1.2 20.1n {1.2 + vstep})
rvout     vout_source    vout     0.1

vref      vref_source    0        0.9
rref      vref_source    vrefin   1k

* comparator held in its reset half, where its input capacitance is the one
* the divider is compensated for
vclk      clk_source     0        0
rclk      clk_source     clk      100

* ---------------------------------------------------------------------------
* Divider and its load
* ---------------------------------------------------------------------------
xdiv      vout  vrefin  vfb  vref_f  0  divider
xcmp      vfb   vref_f  clk  out  vdd  0  comparator

* the top level's estimated wire load on VFB
xwire     vfb   0       cparasitic  c=10f

.control
set num_threads=1
save v(vout) v(vfb) v(vref_f)
tran 10p 60n

* before the step, and 1 ns and 20 ns after its midpoint
meas tran vout_before  find v(vout)   at=19n
meas tran vfb_before   find v(vfb)    at=19n
meas tran vref_before  find v(vref_f) at=19n
meas tran vout_1ns     find v(vout)   at=21.05n
meas tran vfb_1ns      find v(vfb)    at=21.05n
meas tran vout_20ns    find v(vout)   at=40.05n
meas tran vfb_20ns     find v(vfb)    at=40.05n
meas tran vref_peak    max  v(vref_f) from=19n to=60n

let vfb_ratio        = vfb_before / vout_before
let step_error_pct   = 100 * ((vfb_1ns - vfb_before) / (0.75 * (vout_1ns - vout_before)) - 1)
let step_error20_pct = 100 * ((vfb_20ns - vfb_before) / (0.75 * (vout_20ns - vout_before)) - 1)
let vref_lift_uv     = 1e6 * (vref_peak - vref_before)

echo "vfb_ratio = $&vfb_ratio"
echo "step_error_pct = $&step_error_pct"
echo "step_error20_pct = $&step_error20_pct"
echo "vref_lift_uv = $&vref_lift_uv"
.endc

.end
