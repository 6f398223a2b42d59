* phase generator measurement: the counter leaves the first reset one slot
* late, four wrong slots a period, 51 before the second reset
vvdd   vdd    0  1.2
vmpg   vdd    vdd_pg  0
rpg    vdd_pg 0  12k
vrst    rst_n  0  pwl(0.0000n 0 13.5000n 0 13.6000n 1.2 654.3750n 1.2 654.4750n 0
+ 688.5000n 0 688.6000n 1.2)
vph1    ph1    0  pwl(0.0000n 0 25.4000n 0 25.5000n 1.2 44.1500n 1.2 44.2500n 0
+ 75.4000n 0 75.5000n 1.2 94.1500n 1.2 94.2500n 0 125.4000n 0
+ 125.5000n 1.2 144.1500n 1.2 144.2500n 0 175.4000n 0 175.5000n 1.2
+ 194.1500n 1.2 194.2500n 0 225.4000n 0 225.5000n 1.2 244.1500n 1.2
+ 244.2500n 0 275.4000n 0 275.5000n 1.2 294.1500n 1.2 294.2500n 0
+ 325.4000n 0 325.5000n 1.2 344.1500n 1.2 344.2500n 0 375.4000n 0
+ 375.5000n 1.2 394.1500n 1.2 394.2500n 0 425.4000n 0 425.5000n 1.2
+ 444.1500n 1.2 444.2500n 0 475.4000n 0 475.5000n 1.2 494.1500n 1.2
+ 494.2500n 0 525.4000n 0 525.5000n 1.2 544.1500n 1.2 544.2500n 0
+ 575.4000n 0 575.5000n 1.2 594.1500n 1.2 594.2500n 0 625.4000n 0
+ 625.5000n 1.2 644.1500n 1.2 644.2500n 0 694.1500n 0 694.2500n 1.2
+ 712.9000n 1.2 713.0000n 0 744.1500n 0 744.2500n 1.2 762.9000n 1.2
+ 763.0000n 0 794.1500n 0 794.2500n 1.2 812.9000n 1.2 813.0000n 0
+ 844.1500n 0 844.2500n 1.2 862.9000n 1.2 863.0000n 0 894.1500n 0
+ 894.2500n 1.2 912.9000n 1.2 913.0000n 0 944.1500n 0 944.2500n 1.2)
vph2    ph2    0  pwl(0.0000n 0 50.4000n 0 50.5000n 1.2 69.1500n 1.2 69.2500n 0
+ 100.4000n 0 100.5000n 1.2 119.1500n 1.2 119.2500n 0 150.4000n 0
+ 150.5000n 1.2 169.1500n 1.2 169.2500n 0 200.4000n 0 200.5000n 1.2
+ 219.1500n 1.2 219.2500n 0 250.4000n 0 250.5000n 1.2 269.1500n 1.2
+ 269.2500n 0 300.4000n 0 300.5000n 1.2 319.1500n 1.2 319.2500n 0
+ 350.4000n 0 350.5000n 1.2 369.1500n 1.2 369.2500n 0 400.4000n 0
+ 400.5000n 1.2 419.1500n 1.2 419.2500n 0 450.4000n 0 450.5000n 1.2
+ 469.1500n 1.2 469.2500n 0 500.4000n 0 500.5000n 1.2 519.1500n 1.2
+ 519.2500n 0 550.4000n 0 550.5000n 1.2 569.1500n 1.2 569.2500n 0
+ 600.4000n 0 600.5000n 1.2 619.1500n 1.2 619.2500n 0 650.4000n 0
+ 650.5000n 1.2 654.6750n 1.2 654.7750n 0 719.1500n 0 719.2500n 1.2
+ 737.9000n 1.2 738.0000n 0 769.1500n 0 769.2500n 1.2 787.9000n 1.2
+ 788.0000n 0 819.1500n 0 819.2500n 1.2 837.9000n 1.2 838.0000n 0
+ 869.1500n 0 869.2500n 1.2 887.9000n 1.2 888.0000n 0 919.1500n 0
+ 919.2500n 1.2 937.9000n 1.2 938.0000n 0)
