* ---------------------------------------------------------------------------
* divider.spice    feedback divider and reference input filter
* ---------------------------------------------------------------------------

.subckt divider VOUT VREFIN VFB VREF VSS

* ---------------------------------------------------------------------------
* Feedback divider, VFB = 0.75 * VOUT
* ---------------------------------------------------------------------------
* One rppd unit is 75 kohm (four 36.3 um legs of 0.5 um), so the string of
* four draws 4 uA at 1.2 V. All units are alike so that the ratio holds over
* process and temperature.

xrtop    VOUT  VFB   VSS  rppd  w=0.5u  l=36.3u  b=3
xrbot1   VFB   bot1  VSS  rppd  w=0.5u  l=36.3u  b=3
xrbot2   bot1  bot2  VSS  rppd  w=0.5u  l=36.3u  b=3
xrbot3   bot2  VSS   VSS  rppd  w=0.5u  l=36.3u  b=3

* Compensation: three 603 fF units across the top resistor, and across the
* bottom three 522 fF, which with the 83 fF that the comparator input adds
* in the reset half makes the capacitive ratio equal the resistive one, so
* VFB follows a VOUT step within 0.1 % after 1 ns (a full 603 fF unit left it
* 3 % short). The bottom plates of the top units sit on VOUT, the stiff node.
* The input was 70 fF until the pair became 28 um by 0.72 um, which added 13
* fF in the extracted comparator; the bottom unit went from 18.8 to 18.6 um.
xctop1   VFB   VOUT       cap_cmim  w=20u    l=20u
xctop2   VFB   VOUT       cap_cmim  w=20u    l=20u
xctop3   VFB   VOUT       cap_cmim  w=20u    l=20u
xcbot    VFB   VSS        cap_cmim  w=18.6u  l=18.6u

* ---------------------------------------------------------------------------
* Reference filter
* ---------------------------------------------------------------------------
* One unit in parallel with three in series gives 56.3 kohm, the source
* resistance that VFB sees, and the capacitors repeat the 2.34 pF on VFB, so
* the strobe kicks both comparator inputs alike.

xrref1   VREFIN  VREF  VSS  rppd  w=0.5u  l=36.3u  b=3
xrref2   VREFIN  ref1  VSS  rppd  w=0.5u  l=36.3u  b=3
xrref3   ref1    ref2  VSS  rppd  w=0.5u  l=36.3u  b=3
xrref4   ref2    VREF  VSS  rppd  w=0.5u  l=36.3u  b=3

xcref1   VREF  VSS        cap_cmim  w=20u    l=20u
xcref2   VREF  VSS        cap_cmim  w=20u    l=20u
xcref3   VREF  VSS        cap_cmim  w=20u    l=20u
xcref4   VREF  VSS        cap_cmim  w=18.6u  l=18.6u

.ends divider
