* ---------------------------------------------------------------------------
* level_shifter.spice    VDD to VIN level shifter with off override
* ---------------------------------------------------------------------------

.subckt level_shifter IN OUT OUTB OFF VIN VDD VSS

* Every hv device can see the full VIN across its gate oxide (VDD may be
* 0 V while VIN is up), so all hv NMOS use L = 0.6 um and all hv PMOS
* L = 0.5 um. NMOS fingers are 2 um wide: at 1.08 V of gate drive and
* -40 C, 2 um fingers give about 1.6 times the current of one wide finger.

* input buffers, VDD domain
* small first inverter: about 5 fF on the driving standard cell
xi1n  iny   IN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
xi1p  iny   IN    VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u
* drives the 40 fF set NMOS and the OUTB limiter
xi2n  inp   iny   VSS   VSS  sg13_lv_nmos w=3u   l=0.13u
xi2p  inp   iny   VDD   VDD  sg13_lv_pmos w=5u   l=0.13u
* drives the 65 fF reset NMOS and the OUT limiter; one inversion only,
* so the reset side lets go before the set side pulls
xi3n  inb   IN    VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
xi3p  inb   IN    VDD   VDD  sg13_lv_pmos w=3.5u l=0.13u

* pull-downs
* set: 3.0 times its pull-up at ss_cold, 3.6 V (2.7 at ss_hot)
xnset OUTB  inp   foot  VSS  sg13_hv_nmos w=16u  l=0.6u ng=8
* reset: 2.3 times the stronger OUT pull-up at ss_cold, 3.6 V (2.0 at ss_hot)
xnrst OUT   inb   foot  VSS  sg13_hv_nmos w=26u  l=0.6u ng=13
* foot, off while OFF is high; wide so that its drop stays a few mV
xnft  foot  offb  VSS   VSS  sg13_hv_nmos w=16u  l=0.6u ng=8

* current-limited pull-ups
* The limiter gate is the VDD-domain input of the same side: at VDD it
* leaves only VIN - VDD of drive while the opposite NMOS fights it, at 0 V
* it is fully on while its side charges. The OUT side is twice the OUTB
* side, because the rising OUT edge turns the switch on; the OUTB side
* still drives five driver units within 1.5 ns at ss_cold.
xplmb limb  inp   VIN   VIN  sg13_hv_pmos w=1.2u l=0.5u ng=1
xplb  OUTB  OUT   limb  VIN  sg13_hv_pmos w=2.4u l=0.5u ng=2
xplm  lim   inb   VIN   VIN  sg13_hv_pmos w=2.4u l=0.5u ng=1
xpl   OUT   OUTB  lim   VIN  sg13_hv_pmos w=4.8u l=0.5u ng=2

* off override
* 2 um beats the fully-on OUT pull-up at least 2.8 times in every corner
xnoff OUT   OFF   VSS   VSS  sg13_hv_nmos w=2u   l=0.6u ng=1
* OFF inverter for the foot; OFF moves slowly, small devices
xnofi offb  OFF   VSS   VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
xpofi offb  OFF   VIN   VIN  sg13_hv_pmos w=1u   l=0.5u ng=1

.ends level_shifter
