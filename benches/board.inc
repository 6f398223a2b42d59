* ---------------------------------------------------------------------------
* board.inc    supplies, clock and reference around the macro
* ---------------------------------------------------------------------------
* Nodes for the macro: vin_p vdd_p clk_p vref_p. Pin currents: i(vmin) for
* VIN and i(vmdd) for VDD, both positive while the macro draws current.

* Full-circuit integration settings. They follow the configuration's own
* options in the deck, so they apply to the full circuit alone. The
* trapezoidal rule at a truncation tolerance of 7 crossed the comparator's
* regeneration in steps of about 0.1 ns and took decisions against inputs
* of up to 58 mV; second-order gear at the same tolerance made no wrong
* decision and ran through the points where the trapezoidal rule stopped
* (design notes 3.10, 4.5).
.option klu method=gear maxord=2

* VIN from a 100 nF board bypass through the bond wire (1 nH, 0.5 ohm)
vsup   vsup    0       {vin}
rsup   vsup    vbyp    50m
cbyp   vbyp    0       100n
rwire  vbyp    vbw     0.5
lwire  vbw     vpin    1n
vmin   vpin    vin_p   0

* control rail with its own bypass
vdds   vdds    0       {vdd}
rdds   vdds    vdd_b   0.5
cdds   vdd_b   0       10n
vmdd   vdd_b   vdd_p   0

* 160 MHz clock behind 50 ohm with 100 ps edges
vclk   clks    0       pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk   clks    clk_p   50

* reference behind 1 kohm
vref   vrefs   0       0.9
rref   vrefs   vref_p  1k

.include $ROOT/spice/controller_cosim.spice
.include $ROOT/spice/hake_rail.spice
