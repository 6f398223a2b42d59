* ---------------------------------------------------------------------------
* hake_rail.spice    top level of the hake-rail converter macro
* ---------------------------------------------------------------------------

.subckt hake_rail VIN VDD VSS VOUT CLK PD VREF

* ---------------------------------------------------------------------------
* Control, VDD domain
* ---------------------------------------------------------------------------
xpd    PD CLK VOUT VIN VDD VSS ph1 ph2
+      en_s1w en_s1s en_s1l en_seg1 en_seg2 en_seg5 en_s3s en_s3l en_s4s en_s4l
+      a_s1w  a_s1s  a_s1l  a_seg1  a_seg2  a_seg5  a_s3s  a_s3l  a_s4s  a_s4l
+      strobe_en clkg cmpclk arst_n off cmp_raw cmp pd_block

xctl   clkg arst_n cmp
+      en_s1w en_s1s en_s1l en_seg1 en_seg2 en_seg5 en_s3s en_s3l en_s4s en_s4l
+      strobe_en rst_sync_n VDD VSS controller_cosim

* The phase windows leave reset with the controller's slot count.
xpg    clkg rst_sync_n ph1 ph2 VDD VSS phase_gen

* ---------------------------------------------------------------------------
* Feedback
* ---------------------------------------------------------------------------
xdiv   VOUT VREF vfb vref_f VSS divider
xcmp   vfb vref_f cmpclk cmp_raw VDD VSS comparator

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------
xls1w  a_s1w  l_s1w  lb_s1w  off VIN VDD VSS level_shifter
xls1s  a_s1s  l_s1s  lb_s1s  off VIN VDD VSS level_shifter
xls1l  a_s1l  l_s1l  lb_s1l  off VIN VDD VSS level_shifter
xlsg1  a_seg1 l_seg1 lb_seg1 off VIN VDD VSS level_shifter
xlsg2  a_seg2 l_seg2 lb_seg2 off VIN VDD VSS level_shifter
xlsg5  a_seg5 l_seg5 lb_seg5 off VIN VDD VSS level_shifter
xls3s  a_s3s  l_s3s  lb_s3s  off VIN VDD VSS level_shifter
xls3l  a_s3l  l_s3l  lb_s3l  off VIN VDD VSS level_shifter
xls4s  a_s4s  l_s4s  lb_s4s  off VIN VDD VSS level_shifter
xls4l  a_s4l  l_s4l  lb_s4l  off VIN VDD VSS level_shifter

* ---------------------------------------------------------------------------
* Gate drivers, one unit per 300 fF of gate, the large cell for 1.2 pF
* ---------------------------------------------------------------------------
* S1 is a PMOS, so its drivers take the inverted level-shifter output.
xd1w   lb_s1w  g1w  VIN VSS gate_driver
xd1s   lb_s1s  g1s  VIN VSS gate_driver
xd1l   lb_s1l  g1l  VIN VSS gate_driver_large

* S3 gates return to VOUT, not VSS, to save gate charge and oxide stress
xd3s   l_s3s   g3s  VIN VOUT gate_driver
xd3l   l_s3l   g3l  VIN VOUT gate_driver_large

xd4s   l_s4s   g4s  VIN VSS gate_driver
xd4l   l_s4l   g4l  VIN VSS gate_driver_large

* ---------------------------------------------------------------------------
* Power stage
* ---------------------------------------------------------------------------
xps    VIN top bot VOUT g1w g1s g1l g3s g3l g4s g4l VSS power_stage

* segmented switch with its own drivers, drawn as one cell
xstage bot VOUT l_seg1 l_seg2 l_seg5 gs1 gs2 gs5 VIN VSS seg_stage

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Gate nets run about 100 um from driver to switch array, at roughly
* 0.2 fF/um; control nets about 50 um. The segment gate nets are drawn in
* seg_stage and carry none.
xw1w   g1w  VSS cparasitic c=20f
xw1s   g1s  VSS cparasitic c=20f
xw1l   g1l  VSS cparasitic c=40f
xw3s   g3s  VSS cparasitic c=20f
xw3l   g3l  VSS cparasitic c=40f
xw4s   g4s  VSS cparasitic c=20f
xw4l   g4l  VSS cparasitic c=40f
xwfb   vfb  VSS cparasitic c=10f
xwcmp  cmp  VSS cparasitic c=10f
xwclk  clkg VSS cparasitic c=20f
xwph1  ph1  VSS cparasitic c=10f
xwph2  ph2  VSS cparasitic c=10f

.ends hake_rail
