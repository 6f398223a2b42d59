* ---------------------------------------------------------------------------
* pd_block.spice    power-down, clock stop, VDD-good and enable gating
* ---------------------------------------------------------------------------

.subckt pd_block PD CLK VOUT VIN VDD VSS PH1 PH2
+ EN_S1W EN_S1S EN_S1L EN_SEG1 EN_SEG2 EN_SEG5 EN_S3S EN_S3L EN_S4S EN_S4L
+ A_S1W A_S1S A_S1L A_SEG1 A_SEG2 A_SEG5 A_S3S A_S3L A_S4S A_S4L
+ STROBE_EN CLKG CMPCLK ARST_N OFF CMPOUT CMP

* ---------------------------------------------------------------------------
* Clock stop and distribution
* ---------------------------------------------------------------------------
* One static gate at the pin: CLKG = CLK and not PD, so no flop toggles in
* power-down.
xcs   clks   PD     CLK    VDD VSS sg13g2_nor2b_1
xcb   CLKG   clks          VDD VSS sg13g2_buf_2

* Comparator strobe in the slots that the controller enables, late in the
* slot: CMPCLK rises when a delayed copy of the falling CLKG edge arrives
* and ends on the rising CLKG edge where the controller samples. The enable
* gates the clock ahead of the delay cells, so that the delay line toggles
* only in strobed slots: clocked in every slot it drew VDD current and cost
* simulation steps at 160 MHz in the slots where no decision is used. The
* two delay cells set the strobe 3.84 ns into the slot at tt and keep it
* 0.72 ns clear of that edge, after the slowest decision through the latch,
* at ss_hot (benches/strobe_timing.sp). STROBE_EN changes only while CLKG
* is high, where the NOR2B output is held low, and the delayed copy rises
* only while CLKG is low, so neither gate passes a glitch, and both strobe
* edges stay away from the controller's output events 0.3 ns after CLKG.
* Gating through an AND or the kit's latch-based sg13g2_lgcp_1 had put the
* strobe edge onto those events, and the full-circuit runs stopped there
* with "timestep too small".
xcc   clke   CLKG   STROBE_EN VDD VSS sg13g2_nor2b_1
xcd1  clkd1  clke          VDD VSS sg13g2_dlygate4sd3_1
xcd2  clkd   clkd1         VDD VSS sg13g2_dlygate4sd2_1
xci   clkdn  clkd          VDD VSS sg13g2_inv_1
xcg   CMPCLK CLKG  clkdn   VDD VSS sg13g2_nor2_2

* Comparator output to the controller through a latch that is open only
* while the comparator evaluates. A decision still unresolved when the
* strobe ends settles during reset, on the edge where the controller
* samples; the latch keeps it away from that edge.
xcl   CMP    CMPOUT CMPCLK VDD VSS sg13g2_dlhq_1

* ---------------------------------------------------------------------------
* VDD-good detector, VIN domain
* ---------------------------------------------------------------------------
* DET is pulled down once VDD lifts the hv NMOS out of cut-off; the long
* PMOS holds the bias near 0.3 uA. The series pair xdh1/xdh2 strengthens the
* pull-down while VDD is good, which gives the trip point its hysteresis.
xdp   det    VSS    VIN    VIN sg13_hv_pmos w=0.3u  l=60u
xdn   det    VDD    VSS    VSS sg13_hv_nmos w=0.3u  l=4u
xdh1  det    VDD    dh     VSS sg13_hv_nmos w=0.3u  l=4u
xdh2  dh     good   VSS    VSS sg13_hv_nmos w=0.3u  l=0.6u
xgi1p good   det    VIN    VIN sg13_hv_pmos w=0.3u  l=0.5u
xgi1n good   det    VSS    VSS sg13_hv_nmos w=0.3u  l=0.6u
xgi2p OFF    good   VIN    VIN sg13_hv_pmos w=1u    l=0.5u
xgi2n OFF    good   VSS    VSS sg13_hv_nmos w=0.5u  l=0.6u

* VDD-domain copy of the detector; hv devices because the gate sees VIN
xbdp  bad    good   VDD    VDD sg13_hv_pmos w=0.5u  l=0.5u
xbdn  bad    good   VSS    VSS sg13_hv_nmos w=0.3u  l=0.6u

* ---------------------------------------------------------------------------
* Controller reset
* ---------------------------------------------------------------------------
* PD or a bad VDD resets the controller at once. The controller's own
* synchroniser releases it two CLKG edges later, so the sequencer and the
* phase windows leave reset on one edge.
xrs   ARST_N PD     bad    VDD VSS sg13g2_nor2_1

* ---------------------------------------------------------------------------
* Enable gating
* ---------------------------------------------------------------------------
* Each enable passes only inside its own phase window, PH1 or PH2 from the
* phase generator, so a runt on an enable at a phase edge cannot reach a
* switch outside its phase. S3 waits for the delayed S4 command so that S4
* has pulled BOT to VSS first; closing S3 first would drive BOT below
* ground. The delay starts from the S4 command rather than from PH2,
* because PH2 leads the controller's enables by about 1 ns and a delay
* from PH2 would be spent before the enables arrive.
xd3   ph2d   A_S4S         VDD VSS sg13g2_dlygate4sd3_1

xa1w  A_S1W  EN_S1W PH1    VDD VSS sg13g2_and2_1
xa1s  A_S1S  EN_S1S PH1    VDD VSS sg13g2_and2_1
xa1l  A_S1L  EN_S1L PH1    VDD VSS sg13g2_and2_1
xag1  A_SEG1 EN_SEG1 PH1   VDD VSS sg13g2_and2_1
xag2  A_SEG2 EN_SEG2 PH1   VDD VSS sg13g2_and2_1
xag5  A_SEG5 EN_SEG5 PH1   VDD VSS sg13g2_and2_1
xa3s  A_S3S  EN_S3S ph2d   VDD VSS sg13g2_and2_1
xa3l  A_S3L  EN_S3L ph2d   VDD VSS sg13g2_and2_1
xa4s  A_S4S  EN_S4S PH2    VDD VSS sg13g2_and2_1
xa4l  A_S4L  EN_S4L PH2    VDD VSS sg13g2_and2_1

* ---------------------------------------------------------------------------
* VOUT discharge
* ---------------------------------------------------------------------------
* The rppd sets the peak near 4 mA at 1.2 V, fast corner. The hv NMOS takes
* VOUT above the core-device rating during a failed wake-up. With only VDD
* on its gate it sets the time at ss, 125 C: at 40 um 2 nF took 4.7 us to
* 50 mV there, at 80 um 2.7 us.
xdis  vdis   PD     VSS    VSS sg13_hv_nmos w=80u   l=0.45u ng=16
xrdis VOUT   vdis   VSS        rppd         w=4u    l=4.5u

.ends pd_block
