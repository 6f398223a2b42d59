Comparator trip point at VOUT through the divider, at one strobe rate
* ---------------------------------------------------------------------------
* comparator_threshold.sp    trip point and kickback against strobe rate
* ---------------------------------------------------------------------------

.param vdd   = 1.2  vin = 3.3
.param tclk  = 6.25n
.param every = 1

* ---------------------------------------------------------------------------
* Supplies, clock and sources
* ---------------------------------------------------------------------------
vvin   vin     0       {vin}
vvdd   vdd     0       {vdd}
vpd    pd      0       0

* 160 MHz clock behind 50 ohm with 100 ps edges, as on the board
vclk   clks    0       pulse(0 {vdd} 0 100p 100p 3.025n {tclk})
rclk   clks    clk     50

* strobe enable for one slot in every, in place of the controller's flop
vsen   sens    0       pulse(0 {vdd} 0.3n 100p 100p {tclk - 100p} {every*tclk})
rsen   sens    strobe_en 1k

* VOUT sweeps 30 mV around 1.2 V in a 203 ns triangle, which no strobe
* pattern repeats
vtri   vtri    0       pulse(1.185 1.215 0 101.5n 101.5n 0 203n)
rout   vtri    vout    0.1
cout   vout    0       2n

vref   vrefs   0       0.9
rref   vrefs   vrefin  1k

* ---------------------------------------------------------------------------
* Strobe gate, divider and comparator
* ---------------------------------------------------------------------------
xpd    pd clk vout vin vdd 0 0 0
+      0 0 0 0 0 0 0 0 0 0
+      a_s1w a_s1s a_s1l a_seg1 a_seg2 a_seg5 a_s3s a_s3l a_s4s a_s4l
+      strobe_en clkg cmpclk arst_n off cmp_raw cmp pd_block

xdiv   vout vrefin vfb vref_f 0               divider
xcmp   vfb vref_f cmpclk cmp_raw vdd 0        comparator
xwfb   vfb     0       cparasitic c=10f
xwcmp  cmp     0       cparasitic c=10f

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* threshold.py reads the strobes from 0.4 us, three time constants of the
* divider after the start. The reference's lift at the strobe against its
* mean is the kickback residue.

.option reltol=1e-4

.control
set num_threads=1
save v(vout) v(vfb) v(vref_f) v(cmpclk) v(cmp_raw) v(vdd)

* A decision needs steps of some tens of ps while the latch regenerates;
* with the macro's 0.5 ns limit and trtol of 7 a third of the decisions
* here went against inputs of up to 11 mV.
tran 20p 1.3u 0 20p

meas tran vref_mean avg v(vref_f) from=0.4u to=1.3u
write comparator_threshold.raw
echo "threshold window from 0.4e-6 to 1.29e-6"
.endc

.end
