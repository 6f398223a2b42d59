* ---------------------------------------------------------------------------
* phase_gen.spice    divide-by-8 Johnson counter and phase decode
* ---------------------------------------------------------------------------
* Slots 0 and 4 are the non-overlap slots. PH1 is high in slots 1 to 3 and
* PH2 in slots 5 to 7. Both decodes use Q0 and Q3 only, which never change on
* the same edge, so neither output can glitch and PH1 and PH2 can never be
* high together.

.subckt phase_gen CLK RST_N PH1 PH2 NOV VDD VSS

* counter
* Q0..Q3 run 0000 1000 1100 1110 1111 0111 0011 0001 in slots 0 to 7
xq0   q0 q0b CLK q3b RST_N VDD VSS sg13g2_dfrbp_1
xq1   q1 q1b CLK q0  RST_N VDD VSS sg13g2_dfrbp_1
xq2   q2 q2b CLK q1  RST_N VDD VSS sg13g2_dfrbp_1
xq3   q3 q3b CLK q2  RST_N VDD VSS sg13g2_dfrbp_1

* decode
* PH1 and PH2 each drive six gating inputs and a delay cell
xph1  PH1 q0b q3  VDD VSS sg13g2_nor2_2
xph2  PH2 q0  q3b VDD VSS sg13g2_nor2_2
xnov  NOV PH1 PH2 VDD VSS sg13g2_nor2_1

.ends phase_gen
