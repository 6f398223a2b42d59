* ---------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with SR latch
* ---------------------------------------------------------------------------

.subckt comparator INP INN CLK OUT VDD VSS

* ---------------------------------------------------------------------------
* StrongARM latch, CLK high evaluates
* ---------------------------------------------------------------------------
* lp falls when INP is above INN, ln when it is below; both rest at VDD.

* tail: wide enough to pull the pair sources down within the CLK edge
xtail  tail  CLK  VSS   VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=2

* input pair: 20 um2 each for 1.2 mV of pair offset at 1 sigma; 14 um by
* 1.43 um trades decision time against drain capacitance and supply current
xinp   dp    INP  tail  VSS  sg13_lv_nmos  w=14u    l=1.43u  ng=2
xinn   dn    INN  tail  VSS  sg13_lv_nmos  w=14u    l=1.43u  ng=2

* latch: the NMOS pair at 1 um2 each, the most that the 1 ns decision at
* ss_cold allows. With the inputs at 0.9 V the input pair leaves saturation
* before the latch regenerates, so the offset of this pair reaches the input
* almost undivided. The PMOS pair is short and wide because at ss_cold both
* pairs regenerate near threshold and the PMOS set the pace.
xlnp   lp    ln   dp    VSS  sg13_lv_nmos  w=4u     l=0.26u  ng=2
xlnn   ln    lp   dn    VSS  sg13_lv_nmos  w=4u     l=0.26u  ng=2
xlpp   lp    ln   VDD   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xlpn   ln    lp   VDD   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=1

* reset: all four nodes back to VDD within the 3.1 ns low half at ss_cold,
* so that no decision leaves a trace on the next
xrlp   lp    CLK  VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xrln   ln    CLK  VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xrdp   dp    CLK  VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xrdn   dn    CLK  VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

* ---------------------------------------------------------------------------
* SR latch, holds OUT through the reset half
* ---------------------------------------------------------------------------
* Each latch output drives an identical inverter with a strong NMOS, so that
* set and clr stay below the NOR threshold while lp and ln dip together
* before they part (the losing side stays below 0.1 V at ss_cold). The NOR
* gates stay behind the inverters because a gate's input capacitance depends
* on the state it holds: a NAND latch on lp and ln directly gave over 1 mV
* of hysteresis.
xsetn  set   lp   VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xsetp  set   lp   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xclrn  clr   ln   VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xclrp  clr   ln   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1

xnout  OUT   clr  outb  VDD  VSS  sg13g2_nor2_1
xnoutb outb  set  OUT   VDD  VSS  sg13g2_nor2_1

.ends comparator
