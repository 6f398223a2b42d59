* ---------------------------------------------------------------------------
* noise.cir    input-referred noise of the feedback path from .noise
* ---------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so .noise is run at the operating
* point with the comparator evaluating (CLK high) and both inputs at 0.9 V.
* The output is the comparator's differential input, VFB - VREF, and the
* input VOUT: the divider and the reference filter set the noise there, and
* their capacitors bound its band. Sparse, never KLU: KLU breaks .noise.
vcmp    vdd     0       {vdd}
vclkin  clkin   0       0
xclk    clk     clkin   0 vdd 0 sg13g2_nor2_2

vout    vouts   0       dc 1.2 ac 1
rout    vouts   vout    1
vref    vrefs   0       0.9
rref    vrefs   vrefin  1k

xdiv    vout vrefin vfb vref 0 divider
xdut    vfb vref clk out vdd 0 comparator

.control
set num_threads=1
op

* every device's share is printed, so that the divider and reference
* resistors can be seen to make noise
noise v(vfb, vref) vout dec 20 1k 10g 1
setplot noise2
print all
let noise_input_uv = 1e6*onoise_total
let noise_vout_uv  = 1e6*inoise_total
print noise_input_uv noise_vout_uv
.endc
.end
