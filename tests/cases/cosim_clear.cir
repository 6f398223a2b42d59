* co-simulation measurement, no overlap: the same enables as the overlap case,
* each phase-2 enable 1 ns clear of the phase-1 enables
vdd          vdd          0  1.2
vrst_n       rst_n        0  pwl(0 0 53.1n 0 53.2n 1.2)
ven_s1_wake   en_s1_wake   0  pwl(0 0 100n 0 100.1n 1.2 140n 1.2 140.1n 0)
ven_s1_small  en_s1_small  0  pwl(0 0 300n 0 300.1n 1.2 400n 1.2 400.1n 0)
ven_s1_large  en_s1_large  0  pwl(0 0 900n 0 900.1n 1.2 1000n 1.2 1000.1n 0)
ven_seg1      en_seg1      0  pwl(0 0)
ven_seg2      en_seg2      0  pwl(0 0 306n 0 306.1n 1.2 400n 1.2 400.1n 0)
ven_seg5      en_seg5      0  pwl(0 0 701n 0 701.1n 1.2 800n 1.2 800.1n 0)
ven_s3_small  en_s3_small  0  pwl(0 0 401n 0 401.1n 1.2 500n 1.2 500.1n 0)
ven_s3_large  en_s3_large  0  pwl(0 0 1001n 0 1001.1n 1.2 1100n 1.2 1100.1n 0)
ven_s4_small  en_s4_small  0  pwl(0 0)
ven_s4_large  en_s4_large  0  pwl(0 0 600n 0 600.1n 1.2 700n 1.2 700.1n 0)
