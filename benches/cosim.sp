cosim: co-simulated controller and phase generator, wake-up and slot decoding
* ---------------------------------------------------------------------------
* cosim.sp    co-simulated controller with clock, reset and cmp
* ---------------------------------------------------------------------------

.param vdd = 1.2

* Included, not listed as a cell: signoff puts the project root in place of
* $ROOT only in a deck and the files it includes.
.include $ROOT/spice/controller_cosim.spice

* ---------------------------------------------------------------------------
* Supply and drivers
* ---------------------------------------------------------------------------

Vdd     vdd      0    {vdd}

* 160 MHz clock, rising edges at multiples of 6.25 ns
Vclk    clk_src  0    pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclk    clk_src  clk_in  50
Xclk    clk      clk_in  vdd 0 sg13g2_buf_1

* Reset held for eight clock cycles and released mid-slot, as the
* power-down block's NOR gate releases it; the controller's synchroniser
* takes it to the next two rising edges
Vrst    rst_src  0    pwl(0 0 53.1n 0 53.2n {vdd})
Rrst    rst_src  rst_in  50
Xrst    rst_n    rst_in  vdd 0 sg13g2_buf_1

* Slow cmp: 30 clocks low, 13 high, edges 3.6 ns after a rising clock edge
Vcmp    cmp_src  0    pulse(0 {vdd} 191.1n 100p 100p 81.15n 268.75n)
Rcmp    cmp_src  cmp_in  50
Xcmp    cmp      cmp_in  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Controller and loads
* ---------------------------------------------------------------------------

Xdut    clk rst_n cmp en_s1_wake en_s1_small en_s1_large en_seg1 en_seg2
+       en_seg5 en_s3_small en_s3_large en_s4_small en_s4_large en_strobe
+       rst_sync_n vdd 0 controller_cosim

* phase windows from the transistor phase generator, reset with the
* controller's slot count
Xpg     clk rst_sync_n ph1 ph2 vdd 0 phase_gen

* inv_1 per enable: the gate load of a switch driver input
Xl_s1_wake   l_s1_wake   en_s1_wake   vdd 0 sg13g2_inv_1
Xl_s1_small  l_s1_small  en_s1_small  vdd 0 sg13g2_inv_1
Xl_s1_large  l_s1_large  en_s1_large  vdd 0 sg13g2_inv_1
Xl_seg1      l_seg1      en_seg1      vdd 0 sg13g2_inv_1
Xl_seg2      l_seg2      en_seg2      vdd 0 sg13g2_inv_1
Xl_seg5      l_seg5      en_seg5      vdd 0 sg13g2_inv_1
Xl_s3_small  l_s3_small  en_s3_small  vdd 0 sg13g2_inv_1
Xl_s3_large  l_s3_large  en_s3_large  vdd 0 sg13g2_inv_1
Xl_s4_small  l_s4_small  en_s4_small  vdd 0 sg13g2_inv_1
Xl_s4_large  l_s4_large  en_s4_large  vdd 0 sg13g2_inv_1
Xl_strobe    l_strobe    en_strobe    vdd 0 sg13g2_inv_1

* the phase windows drive the enable gating: six and2 inputs on PH1, two
* on PH2
Xg1a  g1a  ph1  0  vdd 0 sg13g2_and2_1
Xg1b  g1b  ph1  0  vdd 0 sg13g2_and2_1
Xg1c  g1c  ph1  0  vdd 0 sg13g2_and2_1
Xg1d  g1d  ph1  0  vdd 0 sg13g2_and2_1
Xg1e  g1e  ph1  0  vdd 0 sg13g2_and2_1
Xg1f  g1f  ph1  0  vdd 0 sg13g2_and2_1
Xg2a  g2a  ph2  0  vdd 0 sg13g2_and2_1
Xg2b  g2b  ph2  0  vdd 0 sg13g2_and2_1

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(rst_n) v(en_s1_wake) v(en_s1_small) v(en_s1_large) v(en_seg1)
+ v(en_seg2) v(en_seg5) v(en_s3_small) v(en_s3_large) v(en_s4_small)
+ v(en_s4_large) v(ph1) v(ph2)
tran 1n 3000n

let half = mean(v(vdd)) / 2
let on = mean(v(vdd)) / 10

* Rising edges of each enable
set suffix = _pulses
foreach name s1_wake s1_small s1_large seg1 seg2 seg5 s3_small s3_large s4_small s4_large
  let high = v(en_$name) gt half
  let last = length(high) - 1
  let rises = floor(mean(high[1,last] gt high[0,last-1]) * last + 0.5)
  echo "$name$suffix = $&rises"
end

* Wake-up length, release to the first full-size phase 1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_full when v(en_s1_small)=$&half rise=1
let wake_ns = (t_full - t_release) * 1e9
print wake_ns

* Segment order, one slot from seg2 to seg5
meas tran t_seg2 when v(en_seg2)=$&half rise=1
meas tran t_seg5 when v(en_seg5)=$&half rise=1
let seg5_after_seg2_ns = (t_seg5 - t_seg2) * 1e9
print seg5_after_seg2_ns

* Phase 1 and phase 2 switches conducting together; a switch starts to
* conduct well below mid-rail, so this counts from a tenth of the rail.
let phase1_on = (v(en_s1_wake) gt on) + (v(en_s1_small) gt on)
+ + (v(en_s1_large) gt on) + (v(en_seg1) gt on) + (v(en_seg2) gt on)
+ + (v(en_seg5) gt on)
let phase2_on = (v(en_s3_small) gt on) + (v(en_s3_large) gt on)
+ + (v(en_s4_small) gt on) + (v(en_s4_large) gt on)
let both_on = (phase1_on gt 0) * (phase2_on gt 0)
meas tran overlap integ both_on from=0 to=3000n
let s1s3_overlap_ns = overlap * 1e9
print s1s3_overlap_ns

* The phase windows themselves, high together
let ph_both = (v(ph1) gt on) * (v(ph2) gt on)
meas tran ph_overlap integ ph_both from=0 to=3000n
let ph_overlap_ns = ph_overlap * 1e9
print ph_overlap_ns
.endc

.end
