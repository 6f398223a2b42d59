* power-sequencing measurement, the known answer with every worst case in
* the other sequence. S1 small and S3 small are on together for 5 ns from
* 500 ns when VDD leads with PD low, and for 20 ns from 600 ns when VIN leads
* with PD high. VIN draws 700 uA from 2.45 to 2.5 us when VDD leads with PD
* high, 300 uA otherwise. VOUT peaks at 1.25 V when VDD leads with PD high,
* at 0.5 V otherwise.
vsup   vsup   0      3.3
vmin   vsup   vin_p  0
vdds   vdds   0      1.2
vmdd   vdds   vdd_p  0
vclk   clks   0      pulse(0 1.2 0 100p 100p 3.025n 6.25n)
rclk   clks   0      1k
vpd    pds    0      1.2
rpd    pds    pd_p   1k
cpd    pd_p   0      1p

vwa    wa     0      pwl(0 0 500n 0 500.1n 1 505n 1 505.1n 0)
vwb    wb     0      pwl(0 0 600n 0 600.1n 1 620n 1 620.1n 0)
vws    ws     0      pwl(0 0 2.2u 0 2.201u 1 2.25u 1 2.251u 0)
vwi    wi     0      pwl(0 0 2.45u 0 2.451u 1 2.5u 1 2.501u 0)
vwv    wv     0      pwl(0 0 1u 0 1.01u 1 1.05u 1 1.06u 0)

* whether VIN led, held on a capacitor
bfirst 0      first  i = 1m * (v(vin_p) > 0.5) * (v(vdd_p) < 0.05)
cfirst first  0      1n
rfirst first  0      1g

xdut   vin_p vdd_p pd_p vout first wa wb fake

bload  vin_p  0      i = 5m * v(ws)
+ + v(wi) * (300u + 400u * (v(first) < 0.3) * (v(pd_p) > 0.6))
bvout  vout   0      v = v(wv) * (0.5 + 0.75 * (v(first) < 0.3) * (v(pd_p) > 0.6))
rvout  vout   0      1k

.subckt fake vin vdd pd vout first wa wb
bon    on     0      v = v(wa) * (v(vdd) > 0.1) * (v(pd) < 0.6)
+ + v(wb) * (v(vin) > 0.1) * (v(pd) > 0.6)
bg1w   g1w    0      v = v(vin)
bg1s   g1s    0      v = v(vin) - v(on)
bg1l   g1l    0      v = v(vin)
bg3s   g3s    0      v = v(vout) + v(on)
bg3l   g3l    0      v = v(vout)
bvfb   vfb    0      v = 0.75 * v(vout)
.ends fake
