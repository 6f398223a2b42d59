* ---------------------------------------------------------------------------
* controller_cosim.spice    controller logic in d_cosim with kit buffers
* ---------------------------------------------------------------------------
* The controller (rtl/controller_top.sv) holds the release synchroniser and
* the slot sequencer. ARST_N is the asynchronous reset from the power-down
* block, RST_SYNC_N its synchronised copy for the phase generator.

.subckt controller_cosim CLK ARST_N CMP EN_S1_WAKE EN_S1_SMALL EN_S1_LARGE
+ EN_SEG1 EN_SEG2 EN_SEG5 EN_S3_SMALL EN_S3_LARGE EN_S4_SMALL EN_S4_LARGE
+ EN_STROBE RST_SYNC_N VDD VSS

* ---------------------------------------------------------------------------
* Input pins
* ---------------------------------------------------------------------------

* buf_1 on each input: the pin load and input slope of a synthesised input
Xin_clk    clk_pin    CLK     VDD VSS sg13g2_buf_1
Xin_rst    rst_pin    ARST_N  VDD VSS sg13g2_buf_1
Xin_cmp    cmp_pin    CMP     VDD VSS sg13g2_buf_1

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

* The d_cosim lists run from the MSB of din and dout down.
Ain [clk_pin rst_pin cmp_pin] [clk_d rst_d cmp_d] controller_in
Alogic [clk_d rst_d cmp_d]
+ [s1_wake_d s1_small_d s1_large_d seg1_d seg2_d seg5_d
+  s3_small_d s3_large_d s4_small_d s4_large_d strobe_d rst_sync_d]
+ controller_logic
Aout [s1_wake_d s1_small_d s1_large_d seg1_d seg2_d seg5_d
+     s3_small_d s3_large_d s4_small_d s4_large_d strobe_d rst_sync_d]
+ [s1_wake_a s1_small_a s1_large_a seg1_a seg2_a seg5_a
+  s3_small_a s3_large_a s4_small_a s4_large_a strobe_a rst_sync_a]
+ controller_out

* Bridge delays are set explicitly: the XSPICE default of 1 ns is a sixth of
* a slot. The logic delay is clock to enable of a dfrbp_1 and an and2_1,
* 0.27 ns at tt and 0.44 ns at ss_cold. The input bridge takes 50 ps of the
* 1 ns from pin to enable: with 10 ps, an event forced a 10 ps analog step
* right after each clock crossing, and runs stopped with "timestep too small"
* (design notes 4.5).
.model controller_in adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 50p
+ fall_delay = 50p
.model controller_logic d_cosim
+ simulation = "$ROOT/build/controller/controller_cosim.so"
+ delay      = 0.96n
.model controller_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

* ---------------------------------------------------------------------------
* Output pins
* ---------------------------------------------------------------------------

* buf_1 on each enable: a synthesised output cell drives the switch drivers
Xout_s1_wake   EN_S1_WAKE   s1_wake_a   VDD VSS sg13g2_buf_1
Xout_s1_small  EN_S1_SMALL  s1_small_a  VDD VSS sg13g2_buf_1
Xout_s1_large  EN_S1_LARGE  s1_large_a  VDD VSS sg13g2_buf_1
Xout_seg1      EN_SEG1      seg1_a      VDD VSS sg13g2_buf_1
Xout_seg2      EN_SEG2      seg2_a      VDD VSS sg13g2_buf_1
Xout_seg5      EN_SEG5      seg5_a      VDD VSS sg13g2_buf_1
Xout_s3_small  EN_S3_SMALL  s3_small_a  VDD VSS sg13g2_buf_1
Xout_s3_large  EN_S3_LARGE  s3_large_a  VDD VSS sg13g2_buf_1
Xout_s4_small  EN_S4_SMALL  s4_small_a  VDD VSS sg13g2_buf_1
Xout_s4_large  EN_S4_LARGE  s4_large_a  VDD VSS sg13g2_buf_1
Xout_strobe    EN_STROBE    strobe_a    VDD VSS sg13g2_buf_1

Xout_rst_sync  RST_SYNC_N   rst_sync_a  VDD VSS sg13g2_buf_1

.ends controller_cosim
