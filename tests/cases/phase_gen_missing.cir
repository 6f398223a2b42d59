* phase generator measurement with no PH2: no figure may be printed
vvdd   vdd    0  1.2
vmpg   vdd    vdd_pg  0
rpg    vdd_pg 0  12k
vrst    rst_n  0  pwl(0.0000n 0 13.5000n 0 13.6000n 1.2 654.3750n 1.2 654.4750n 0
+ 688.5000n 0 688.6000n 1.2)
vph1    ph1    0  pwl(0.0000n 0 19.1500n 0 19.2500n 1.2 37.9000n 1.2 38.0000n 0
+ 69.1500n 0 69.2500n 1.2 87.9000n 1.2 88.0000n 0 119.1500n 0
+ 119.2500n 1.2 139.4000n 1.2 139.5000n 0 169.1500n 0 169.2500n 1.2
+ 187.9000n 1.2 188.0000n 0 219.1500n 0 219.2500n 1.2 237.9000n 1.2
+ 238.0000n 0 269.1500n 0 269.2500n 1.2 287.9000n 1.2 288.0000n 0
+ 319.1500n 0 319.2500n 1.2 337.9000n 1.2 338.0000n 0 369.1500n 0
+ 369.2500n 1.2 387.9000n 1.2 388.0000n 0 419.1500n 0 419.2500n 1.2
+ 437.9000n 1.2 438.0000n 0 469.1500n 0 469.2500n 1.2 487.9000n 1.2
+ 488.0000n 0 519.1500n 0 519.2500n 1.2 537.9000n 1.2 538.0000n 0
+ 569.1500n 0 569.2500n 1.2 587.9000n 1.2 588.0000n 0 619.1500n 0
+ 619.2500n 1.2 637.9000n 1.2 638.0000n 0 694.1500n 0 694.2500n 1.2
+ 712.9000n 1.2 713.0000n 0 744.1500n 0 744.2500n 1.2 762.9000n 1.2
+ 763.0000n 0 794.1500n 0 794.2500n 1.2 812.9000n 1.2 813.0000n 0
+ 844.1500n 0 844.2500n 1.2 862.9000n 1.2 863.0000n 0 894.1500n 0
+ 894.2500n 1.2 912.9000n 1.2 913.0000n 0 944.1500n 0 944.2500n 1.2)
