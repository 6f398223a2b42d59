* phase generator measurement: PH1 held 7.75 ns past its slot, through the
* non-overlap slot into PH2, 1.58 ns above a tenth of the rail, one wrong slot
vvdd   vdd    0  1.2
vmpg   vdd    vdd_pg  0
rpg    vdd_pg 0  12k
vrst    rst_n  0  pwl(0.0000n 0 13.5000n 0 13.6000n 1.2 654.3750n 1.2 654.4750n 0
+ 688.5000n 0 688.6000n 1.2)
vph1    ph1    0  pwl(0.0000n 0 19.1500n 0 19.2500n 1.2 37.9000n 1.2 38.0000n 0
+ 69.1500n 0 69.2500n 1.2 87.9000n 1.2 88.0000n 0 119.1500n 0
+ 119.2500n 1.2 137.9000n 1.2 138.0000n 0 169.1500n 0 169.2500n 1.2
+ 195.6500n 1.2 195.7500n 0 219.1500n 0 219.2500n 1.2 237.9000n 1.2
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
vph2    ph2    0  pwl(0.0000n 0 44.1500n 0 44.2500n 1.2 62.9000n 1.2 63.0000n 0
+ 94.1500n 0 94.2500n 1.2 112.9000n 1.2 113.0000n 0 144.1500n 0
+ 144.2500n 1.2 162.9000n 1.2 163.0000n 0 194.1500n 0 194.2500n 1.2
+ 212.9000n 1.2 213.0000n 0 244.1500n 0 244.2500n 1.2 262.9000n 1.2
+ 263.0000n 0 294.1500n 0 294.2500n 1.2 312.9000n 1.2 313.0000n 0
+ 344.1500n 0 344.2500n 1.2 362.9000n 1.2 363.0000n 0 394.1500n 0
+ 394.2500n 1.2 412.9000n 1.2 413.0000n 0 444.1500n 0 444.2500n 1.2
+ 462.9000n 1.2 463.0000n 0 494.1500n 0 494.2500n 1.2 512.9000n 1.2
+ 513.0000n 0 544.1500n 0 544.2500n 1.2 562.9000n 1.2 563.0000n 0
+ 594.1500n 0 594.2500n 1.2 612.9000n 1.2 613.0000n 0 644.1500n 0
+ 644.2500n 1.2 654.6750n 1.2 654.7750n 0 719.1500n 0 719.2500n 1.2
+ 737.9000n 1.2 738.0000n 0 769.1500n 0 769.2500n 1.2 787.9000n 1.2
+ 788.0000n 0 819.1500n 0 819.2500n 1.2 837.9000n 1.2 838.0000n 0
+ 869.1500n 0 869.2500n 1.2 887.9000n 1.2 888.0000n 0 919.1500n 0
+ 919.2500n 1.2 937.9000n 1.2 938.0000n 0)
