phase_gen: TSPC phase generator at 160 MHz, windows, states and VDD current
* ---------------------------------------------------------------------------
* phase_gen.sp    phase windows of the TSPC phase generator
* ---------------------------------------------------------------------------

.param vdd = 1.2
.param tclk = 6.25n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* vmpg carries the block's own current, loads and drivers have their own.

vvdd    vdd      0       {vdd}
vmpg    vdd      vdd_pg  0

* ---------------------------------------------------------------------------
* Clock and reset
* ---------------------------------------------------------------------------

* 160 MHz behind 50 ohm with 100 ps edges, rising edges at multiples of
* tclk, through the clock stop and buffer of pd_block
vclk    clk_src  0       pulse(0 {vdd} 0 100p 100p 3.025n {tclk})
rclk    clk_src  clk_pin 50
xcs     clks     0       clk_pin  vdd 0  sg13g2_nor2b_1
xcb     clkg     clks             vdd 0  sg13g2_buf_2

* the other CLKG loads: controller input, strobe gate, wiring
xlcl    clk_in   clkg             vdd 0  sg13g2_buf_1
xlcs    cmpclk   clkg    0        vdd 0  sg13g2_nor2_2
xwclk   clkg     0       cparasitic c=20f

* Synchronised reset as the controller drives it, 1 ns after a rising edge
* through its output buffer: released after edge 2, asserted again in
* slot 6 of period 13, released after edge 110
vrst    rst_src  0       pwl(0 0 {2*tclk + 1n} 0 {2*tclk + 1.1n} {vdd}
+                            {104.7*tclk} {vdd} {104.7*tclk + 0.1n} 0
+                            {110*tclk + 1n} 0 {110*tclk + 1.1n} {vdd})
rrst    rst_src  rst_a   50
xrst    rst_n    rst_a            vdd 0  sg13g2_buf_1

xdut    clkg rst_n ph1 ph2 vdd_pg 0  phase_gen

* ---------------------------------------------------------------------------
* Load: the enable gating of pd_block, every enable high
* ---------------------------------------------------------------------------
* S3 waits for the delayed S4 command, so PH2 drives the two S4 gates.

xa1w    a1w   vdd   ph1   vdd 0  sg13g2_and2_1
xa1s    a1s   vdd   ph1   vdd 0  sg13g2_and2_1
xa1l    a1l   vdd   ph1   vdd 0  sg13g2_and2_1
xag1    ag1   vdd   ph1   vdd 0  sg13g2_and2_1
xag2    ag2   vdd   ph1   vdd 0  sg13g2_and2_1
xag5    ag5   vdd   ph1   vdd 0  sg13g2_and2_1
xa4s    a4s   vdd   ph2   vdd 0  sg13g2_and2_1
xa4l    a4l   vdd   ph2   vdd 0  sg13g2_and2_1
xd3     ph2d  a4s         vdd 0  sg13g2_dlygate4sd3_1
xa3s    a3s   vdd   ph2d  vdd 0  sg13g2_and2_1
xa3l    a3l   vdd   ph2d  vdd 0  sg13g2_and2_1

* control nets of about 50 um
xwph1   ph1   0     cparasitic c=10f
xwph2   ph2   0     cparasitic c=10f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Every figure is taken at the block's pins: PH1, PH2, RST_N and the VDD
* current in vmpg. The slot of each sample follows from the clock period
* and the first mid-slot sample after each reset release.

.control
set num_threads=1
save v(vdd) v(rst_n) v(ph1) v(ph2) i(vmpg)
tran 50p 943.75n

* Every figure below adds inputs, which exists only when all four signals
* do, so a missing signal leaves the figures unprinted.
let tclk = 6.25e-9
let vdd_level = mean(v(vdd))
let half = vdd_level / 2
let on = vdd_level / 10
let inputs = 0 * (mean(v(ph1)) + mean(v(ph2)) + mean(v(rst_n)) + mean(i(vmpg)))

* Both windows high, counted from a tenth of the rail
let ph_both = (v(ph1) gt on) * (v(ph2) gt on)
meas tran ph_overlap integ ph_both from=0 to=943n
let ph_overlap_ns = ph_overlap * 1e9 + inputs
print ph_overlap_ns

* ---------------------------------------------------------------------------
* State of every slot at mid-slot
* ---------------------------------------------------------------------------
* Windows low in reset and in slots 0 and 4, PH1 high in slots 1 to 3, PH2
* in 5 to 7. The sample that first sees a reset release is slot 0, so the
* release must come in the first half of a slot.
linearize v(ph1) v(ph2) v(rst_n)
let tclk = 6.25e-9
let half = tran1.half
let step = time[1] - time[0]
let slots = floor(length(time) * step / tclk) - 1
let wrong = 0
let running = 0
let slot = 0
let released = 0
let n = 0
while n < slots
  let index = floor((n + 0.5) * tclk / step + 0.5)
  let ph1_high = v(ph1)[index] gt half
  let ph2_high = v(ph2)[index] gt half
  if v(rst_n)[index] gt half
    if released
      let slot = slot + 1
    else
      let slot = 0
    end
    let released = 1
    let running = running + 1
    let position = slot - 8 * floor(slot / 8)
    let want1 = (position ge 1) * (position le 3)
    let want2 = position ge 5
  else
    let released = 0
    let want1 = 0
    let want2 = 0
  end
  let wrong = wrong + ((ph1_high ne want1) + (ph2_high ne want2) gt 0)
  let n = n + 1
end
setplot tran1

* no slot out of reset, no figure
if tran2.running gt 0
  let running_slots = tran2.running + inputs
  let wrong_states = tran2.wrong + inputs
  print running_slots
  print wrong_states
end

* ---------------------------------------------------------------------------
* Non-overlap gap
* ---------------------------------------------------------------------------
* From each fall of one window to the next rise of the other, the smallest
* over the run. Falls after the other window's last rise have no gap.
let ph1_high = v(ph1) gt half
let ph2_high = v(ph2) gt half
let last = length(ph1_high) - 1
let ph1_falls = floor(mean(ph1_high[0,last-1] gt ph1_high[1,last]) * last + 0.5)
let ph2_falls = floor(mean(ph2_high[0,last-1] gt ph2_high[1,last]) * last + 0.5)
let ph1_rises = floor(mean(ph1_high[1,last] gt ph1_high[0,last-1]) * last + 0.5)
let ph2_rises = floor(mean(ph2_high[1,last] gt ph2_high[0,last-1]) * last + 0.5)
let gap12_ns = 1e3
let gap21_ns = 1e3
let gaps12 = 0
let gaps21 = 0
if ph1_falls * ph2_rises gt 0
  meas tran ph2_last_rise when v(ph2)=$&half rise=last
  let k = 1
  while k le ph1_falls
    meas tran t_fall when v(ph1)=$&half fall=$&k
    if t_fall lt ph2_last_rise
      meas tran t_next when v(ph2)=$&half rise=1 td=$&t_fall
      let gaps12 = gaps12 + 1
      if (t_next - t_fall) * 1e9 lt gap12_ns
        let gap12_ns = (t_next - t_fall) * 1e9
      end
    end
    let k = k + 1
  end
end
if ph2_falls * ph1_rises gt 0
  meas tran ph1_last_rise when v(ph1)=$&half rise=last
  let k = 1
  while k le ph2_falls
    meas tran t_fall when v(ph2)=$&half fall=$&k
    if t_fall lt ph1_last_rise
      meas tran t_next when v(ph1)=$&half rise=1 td=$&t_fall
      let gaps21 = gaps21 + 1
      if (t_next - t_fall) * 1e9 lt gap21_ns
        let gap21_ns = (t_next - t_fall) * 1e9
      end
    end
    let k = k + 1
  end
end

* both orders seen, or no figure
if gaps12 * gaps21 gt 0
  let t_gap12_ns = gap12_ns + inputs
  let t_gap21_ns = gap21_ns + inputs
  let t_gap_ns = t_gap12_ns
  if t_gap21_ns lt t_gap12_ns
    let t_gap_ns = t_gap21_ns
  end
  print t_gap12_ns
  print t_gap21_ns
  print t_gap_ns
end

* ---------------------------------------------------------------------------
* VDD current
* ---------------------------------------------------------------------------
* Eight whole periods from the second period after the first release
meas tran t_release when v(rst_n)=$&half rise=1
let t_start = (floor(t_release / tclk) + 9) * tclk
let t_stop = t_start + 64 * tclk
meas tran i_vdd avg i(vmpg) from=$&t_start to=$&t_stop
let i_vdd_ua = i_vdd * 1e6 + inputs
let p_vdd_uw = i_vdd * vdd_level * 1e6 + inputs
print i_vdd_ua
print p_vdd_uw
.endc

.end
