Phase generator non-overlap time at 160 MHz
* ---------------------------------------------------------------------------
* phase_overlap.sp    PH1 and PH2 non-overlap at 160 MHz
* ---------------------------------------------------------------------------

.param vdd = 1.2  vin = 3.3
.param tclk = 6.25n

vvdd      vdd            0        {vdd}

* 160 MHz behind 50 ohm with 100 ps edges, buffered as in pd_block
vclk      clk_source     0        pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk      clk_source     clk_pin  50
xclkbuf   clk  clk_pin   vdd 0    sg13g2_buf_2

* reset released in the low half of the fourth period
vrst      rst_source     0        pwl(0 0 {3.75*tclk} 0 {3.75*tclk + 100p} {vdd})
rrst      rst_source     rst_pin  1k
xrstbuf   rst_n  rst_pin vdd 0    sg13g2_buf_1

xdut      clk  rst_n  ph1  ph2  nov  vdd  0  phase_gen

* ---------------------------------------------------------------------------
* Load: the enable gating of pd_block, every enable high
* ---------------------------------------------------------------------------
xa1w      a1w   vdd   ph1    vdd 0  sg13g2_and2_1
xa1s      a1s   vdd   ph1    vdd 0  sg13g2_and2_1
xa1l      a1l   vdd   ph1    vdd 0  sg13g2_and2_1
xag1      ag1   vdd   ph1    vdd 0  sg13g2_and2_1
xag2      ag2   vdd   ph1    vdd 0  sg13g2_and2_1
xag5      ag5   vdd   ph1    vdd 0  sg13g2_and2_1
xd3       ph2d  ph2          vdd 0  sg13g2_dlygate4sd3_1
xa3s      a3s   vdd   ph2d   vdd 0  sg13g2_and2_1
xa3l      a3l   vdd   ph2d   vdd 0  sg13g2_and2_1
xa4s      a4s   vdd   ph2    vdd 0  sg13g2_and2_1
xa4l      a4l   vdd   ph2    vdd 0  sg13g2_and2_1

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(ph2) v(ph2d) v(a1s) v(a3s) v(a4s)
tran 10p 200n

* Second and third periods after release. PH1 rises in slot 1 of each
* period and PH2 in slot 5, so the k-th PH2 rise follows the k-th PH1 fall.
let half = v(vdd)[0] / 2
set vhalf = "$&half"
meas tran ph1_rise2  when v(ph1)=$vhalf rise=2
meas tran ph1_fall2  when v(ph1)=$vhalf fall=2
meas tran ph2_rise2  when v(ph2)=$vhalf rise=2
meas tran ph2_fall2  when v(ph2)=$vhalf fall=2
meas tran ph1_rise3  when v(ph1)=$vhalf rise=3
meas tran ph2d_rise2 when v(ph2d)=$vhalf rise=2
meas tran a1s_fall2  when v(a1s)=$vhalf fall=2
meas tran a3s_rise2  when v(a3s)=$vhalf rise=2

let t_nov12_ns   = 1e9 * (ph2_rise2 - ph1_fall2)
let t_nov21_ns   = 1e9 * (ph1_rise3 - ph2_fall2)
let t_nov_ns     = t_nov12_ns
if t_nov21_ns < t_nov12_ns
  let t_nov_ns   = t_nov21_ns
end
let t_ph1_ns     = 1e9 * (ph1_fall2 - ph1_rise2)
let t_period_ns  = 1e9 * (ph1_rise3 - ph1_rise2)
let t_s3_lag_ns  = 1e9 * (ph2d_rise2 - ph2_rise2)
let t_s1s3_gap_ns = 1e9 * (a3s_rise2 - a1s_fall2)

echo "t_nov12_ns = $&t_nov12_ns"
echo "t_nov21_ns = $&t_nov21_ns"
echo "t_nov_ns = $&t_nov_ns"
echo "t_ph1_ns = $&t_ph1_ns"
echo "t_period_ns = $&t_period_ns"
echo "t_s3_lag_ns = $&t_s3_lag_ns"
echo "t_s1s3_gap_ns = $&t_s1s3_gap_ns"
.endc

.end
