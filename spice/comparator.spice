* ---------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with SR latch
* ---------------------------------------------------------------------------

.subckt comparator INP INN CLK OUT VDD VSS

* ---------------------------------------------------------------------------
* StrongARM latch, CLK high evaluates
* ---------------------------------------------------------------------------
* lp falls when INP is above INN, ln when it is below; both rest at VDD.

* tail: pulls the pair sources down within the CLK edge; 12 um rather than 8
* um gains about 0.05 ns at ss_cold
xtail  tail  CLK  VSS   VSS  sg13_lv_nmos  w=12u    l=0.13u  ng=2

* input pair: 20 um2 each for 1.2 mV of pair offset at 1 sigma. The short
* 0.72 um channel doubles W/L against 14 um by 1.43 um and gains about 0.2 ns
* at ss_hot on the extracted layout; the channel charge, and with it most of
* the supply current, stays with the area.
xinp   dp    INP  tail  VSS  sg13_lv_nmos  w=28u    l=0.72u  ng=4
xinn   dn    INN  tail  VSS  sg13_lv_nmos  w=28u    l=0.72u  ng=4

* pair dummies in the layout, off, one finger at each end of each half
xdum1  tail  VSS  VSS   VSS  sg13_lv_nmos  w=7u     l=0.72u  ng=1
xdum2  tail  VSS  VSS   VSS  sg13_lv_nmos  w=7u     l=0.72u  ng=1
xdum3  tail  VSS  VSS   VSS  sg13_lv_nmos  w=7u     l=0.72u  ng=1
xdum4  tail  VSS  VSS   VSS  sg13_lv_nmos  w=7u     l=0.72u  ng=1

* latch: 2 um2 NMOS. With the inputs at 0.9 V the input pair leaves
* saturation before the latch regenerates, so the offset of this pair reaches
* the input almost undivided. Both pairs regenerate near threshold at the
* slow corners, and twice the earlier width outruns the fixed wiring on lp
* and ln (about 16 fF each).
xlnp   lp    ln   dp    VSS  sg13_lv_nmos  w=8u     l=0.26u  ng=2
xlnn   ln    lp   dn    VSS  sg13_lv_nmos  w=8u     l=0.26u  ng=2
xlpp   lp    ln   VDD   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=2
xlpn   ln    lp   VDD   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=2

* reset: all four nodes back to VDD within the 3.1 ns low half at ss_cold,
* so that no decision leaves a trace on the next. 0.5 um left dp and dn at
* 0.99 V at ss_hot once the wiring was extracted.
xrlp   lp    CLK  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xrln   ln    CLK  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xrdp   dp    CLK  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xrdn   dn    CLK  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ---------------------------------------------------------------------------
* SR latch, holds OUT through the reset half
* ---------------------------------------------------------------------------
* Each latch output drives an identical inverter with a strong NMOS, so that
* set and clr stay below the NOR threshold while lp and ln dip together
* before they part (the losing side stays below 0.16 V at every corner, on the
* extracted layout with 2 um and 1.8 um devices). The NOR
* gates stay behind the inverters because a gate's input capacitance depends
* on the state it holds: a NAND latch on lp and ln directly gave over 1 mV
* of hysteresis.
xsetn  set   lp   VSS   VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1
xsetp  set   lp   VDD   VDD  sg13_lv_pmos  w=1.8u   l=0.13u  ng=1
xclrn  clr   ln   VSS   VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1
xclrp  clr   ln   VDD   VDD  sg13_lv_pmos  w=1.8u   l=0.13u  ng=1

xnout  OUT   clr  outb  VDD  VSS  sg13g2_nor2_1
xnoutb outb  set  OUT   VDD  VSS  sg13g2_nor2_1

.ends comparator
