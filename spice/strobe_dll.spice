* ---------------------------------------------------------------------------
* strobe_dll.spice    strobe timed back from the sampling edge
* ---------------------------------------------------------------------------

.subckt strobe_dll CLKG CMPCLK STROBE_EN PD CLKDN VDD VSS

* ---------------------------------------------------------------------------
* Replica input
* ---------------------------------------------------------------------------
* About 0.5 uA through a PMOS source, 1.6 kohm of rppd and an NMOS diode
* puts about 0.9 mV across the replica's inputs near 0.6 V. The low common
* mode slows the replica against the comparator at 0.9 V, which moves the
* strobe earlier, the safe way. The source is off in power-down.
xbp    inp    PD     VDD    VDD  sg13_lv_pmos  w=0.15u  l=6u
xrin   inp    inn    VSS         rppd          w=0.5u   l=1.6u
xbn    inn    inn    VSS    VSS  sg13_lv_nmos  w=0.15u  l=4u

* hold the inputs through the kickback
xcinp  inp    VSS         cap_cmim      w=6u     l=6u
xcinn  inn    VSS         cap_cmim      w=6u     l=6u
xpinp  inp    VSS         cparasitic    c=1f
xpinn  inn    VSS         cparasitic    c=1f

* ---------------------------------------------------------------------------
* Replica comparator
* ---------------------------------------------------------------------------
* The comparator's StrongARM latch and output inverters at a sixteenth of
* every width, with a sixteenth of its extracted wiring, so that current
* density, and with it the decision time, stays about the same. The reset
* PMOS and output inverters stay at the kit's smallest width, which makes
* the replica a little slower than the comparator.
xrtail rtail  CMPCLK VSS    VSS  sg13_lv_nmos  w=0.75u  l=0.13u
xrinp  rdp    inp    rtail  VSS  sg13_lv_nmos  w=1.75u  l=0.72u
xrinn  rdn    inn    rtail  VSS  sg13_lv_nmos  w=1.75u  l=0.72u
xrlnp  rlp    rln    rdp    VSS  sg13_lv_nmos  w=0.5u   l=0.26u
xrlnn  rln    rlp    rdn    VSS  sg13_lv_nmos  w=0.5u   l=0.26u
xrlpp  rlp    rln    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xrlpn  rln    rlp    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xrrlp  rlp    CMPCLK VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xrrln  rln    CMPCLK VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xrrdp  rdp    CMPCLK VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xrrdn  rdn    CMPCLK VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xrsn   rset   rlp    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xrsp   rset   rlp    VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xrcn   rclr   rln    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xrcp   rclr   rln    VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u

* open while the replica has not decided
xrund  und    rset   rclr   VDD  VSS  sg13g2_nor2_1

xwtail rtail  VSS         cparasitic    c=2.3f
xwdp   rdp    VSS         cparasitic    c=1f
xwdn   rdn    VSS         cparasitic    c=1f
xwlp   rlp    VSS         cparasitic    c=1f
xwln   rln    VSS         cparasitic    c=1f

* ---------------------------------------------------------------------------
* Margin and phase detector
* ---------------------------------------------------------------------------
* undd falls one delay cell after the replica decides. The cell covers the
* delay of the output latch (sg13g2_dlhq_1) that the replica leaves out.
xmd    undd   und         VDD   VSS    sg13g2_dlygate4sd3_1

* In a strobed slot, while CLKG is low, vctl is pumped up (later) once undd
* has fallen and down (earlier) before it falls. The up pump is about seven
* times the stronger, so the loop settles with undd about an eighth of the
* low half ahead of the sampling edge. A strobe so late that it never
* comes pumps down through the whole low half, so the loop cannot stall at
* the late end. Slots without a strobe pump nothing.
xcinn  clkgn  CLKG   VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xcinp  clkgn  CLKG   VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xpu1   pu1    PD     VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xpu2   pu2    CLKG   pu1    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xpu3   vctl   undd   pu2    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
xpd1   vctl   undd   pd1    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xpd2   pd1    STROBE_EN pd2 VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xpd3   pd2    clkgn  pd3    VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* The long device sets the down current. Its gate stays at VDD, because
* switching 3 um2 of gate every slot cost more than the rest of the pump.
xpd4   pd3    VDD    VSS    VSS  sg13_lv_nmos  w=0.15u  l=20u

* early end in power-down
xprst  vctl   PD     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* At ff_cold the strobe locks about 2 ns into the low half, where the
* starved PMOS is below threshold and the delay moves by some 80 ns/V; 96 fF
* here let the loop jump between 4.9 and 5.8 ns from slot to slot.

xcctl  vctl   VSS         cap_cmim      w=16u    l=16u
xpctl  vctl   VSS         cparasitic    c=2f

* ---------------------------------------------------------------------------
* Controlled delay
* ---------------------------------------------------------------------------
* x rises through the starved PMOS after CLKG falls and falls at once when
* CLKG rises. vctl at VSS gives the earliest strobe.
xsp1   xs     vctl   VDD    VDD  sg13_lv_pmos  w=1u     l=0.5u
xsp2   x      CLKG   xs     VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xsn    x      CLKG   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcx    x      VSS         cap_cmim      w=2u     l=2u

* small first inverter, to limit the crowbar current on the slow ramp
xi1n   xb     x      VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.5u
xi1p   xb     x      VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.5u
xi2    CLKDN  xb            VDD  VSS    sg13g2_inv_1

* estimated wire loads
xwx    x      VSS         cparasitic    c=2f
xwxb   xb     VSS         cparasitic    c=5f

.ends strobe_dll
