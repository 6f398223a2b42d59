* ---------------------------------------------------------------------------
* phase_gen.spice    TSPC Johnson counter and phase windows
* ---------------------------------------------------------------------------

.subckt phase_gen CLK RST_N PH1 PH2 VDD VSS

* ---------------------------------------------------------------------------
* Counter
* ---------------------------------------------------------------------------
* Q0 to Q3 run 0000 1000 1100 1110 1111 0111 0011 0001 in slots 0 to 7.
* RST_N is the controller's synchronised reset, which rises about 1 ns
* after a rising CLK edge, so both leave reset on the same edge. Stage 0
* holds its first node high in reset as well: its input is high then, and
* the flop would otherwise take it on the release itself, while CLK is high.
xf0   q3b  CLK  RST_N  q0b  VDD VSS  phase_gen_tspc_first
xf1   q0   CLK  RST_N  q1b  VDD VSS  phase_gen_tspc
xf2   q1   CLK  RST_N  q2b  VDD VSS  phase_gen_tspc
xf3   q2   CLK  RST_N  q3b  VDD VSS  phase_gen_tspc

* Each inverter adds a gate delay to the next stage's input after the
* edge, which is hold margin against the stage's closing clock. Stage 0
* takes QB3 directly, whose fall comes through the weak output stack into
* the decode load.
xi0   q0   q0b  VDD VSS  phase_gen_inv
xi1   q1   q1b  VDD VSS  phase_gen_inv
xi2   q2   q2b  VDD VSS  phase_gen_inv
xi3   q3   q3b  VDD VSS  phase_gen_inv

* ---------------------------------------------------------------------------
* Phase windows
* ---------------------------------------------------------------------------
* Q0 and Q3 never change on the same edge, so neither window can glitch
* and the two are never high together.
* PH1 drives six gating inputs and about 10 fF of wiring: nor2_2. PH2
* drives two and gets the same cell, so both windows have the same edges.
xph1  PH1  q0b  q3   VDD VSS  sg13g2_nor2_2
xph2  PH2  q0   q3b  VDD VSS  sg13g2_nor2_2

.ends phase_gen

* ---------------------------------------------------------------------------
* Positive-edge TSPC flop with output reset
* ---------------------------------------------------------------------------
* X follows D inverted while CLK is low, Y precharges while CLK is low and
* evaluates while it is high, QB follows Y inverted while CLK is high.

.subckt phase_gen_tspc D CLK RST_N QB VDD VSS

* input stage: weak, so that a D edge just after CLK rises moves X little
* before the CLK PMOS is off
xmp1  n1   D      VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmp2  x    CLK    n1   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmn1  x    D      VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u

* precharge stage: a strong pull-down takes Y low early in the edge and
* keeps the dip on QB short when the flop holds a 0
xmp3  y    CLK    VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmn2  y    x      n2   VSS  sg13_lv_nmos  w=1u     l=0.13u
xmn3  n2   CLK    VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u

* output stage: the three-high pull-down is kept small for the same dip
xmp4  QB   y      VDD  VDD  sg13_lv_pmos  w=1u     l=0.13u
xmn4  QB   CLK    n3   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xmn5  n3   y      n4   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xmn6  n4   RST_N  VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u

* reset: holds QB high statically, also with CLK stopped in power-down
xmp5  QB   RST_N  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u

.ends phase_gen_tspc

* ---------------------------------------------------------------------------
* First counter stage, reset also on X
* ---------------------------------------------------------------------------
* Sizes as in phase_gen_tspc. The reset NMOS in series with the input NMOS
* slows the fall of X, which only adds hold margin; X still settles well
* within the low half of CLK.

.subckt phase_gen_tspc_first D CLK RST_N QB VDD VSS

xmp1  n1   D      VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmp2  x    CLK    n1   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmn1  x    D      n0   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xmn0  n0   RST_N  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u

* reset: X high, so Y is discharged on every edge in reset
xmp0  x    RST_N  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u

xmp3  y    CLK    VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xmn2  y    x      n2   VSS  sg13_lv_nmos  w=1u     l=0.13u
xmn3  n2   CLK    VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u

xmp4  QB   y      VDD  VDD  sg13_lv_pmos  w=1u     l=0.13u
xmn4  QB   CLK    n3   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xmn5  n3   y      n4   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xmn6  n4   RST_N  VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u

xmp5  QB   RST_N  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u

.ends phase_gen_tspc_first

* ---------------------------------------------------------------------------
* Output inverter
* ---------------------------------------------------------------------------

* threshold below mid-rail: the NMOS twice the PMOS, so that the dip on a
* QB that holds high does not reach Q
.subckt phase_gen_inv Y A VDD VSS
xmn   Y    A      VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u
xmp   Y    A      VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u
.ends phase_gen_inv
