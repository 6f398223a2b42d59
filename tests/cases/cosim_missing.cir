* co-simulation measurement with no S3 large enable: the overlap must fail
vdd          vdd          0  1.2
vrst_n       rst_n        0  pwl(0 0 53.1n 0 53.2n 1.2)
ven_s1_wake   en_s1_wake   0  pwl(0 0 100n 0 100.1n 1.2 140n 1.2 140.1n 0)
ven_s1_small  en_s1_small  0  pwl(0 0 300n 0 300.1n 1.2 400n 1.2 400.1n 0)
ven_s1_large  en_s1_large  0  pwl(0 0 900n 0 900.1n 1.2 1000n 1.2 1000.1n 0)
ven_seg1      en_seg1      0  pwl(0 0)
ven_seg2      en_seg2      0  pwl(0 0 306n 0 306.1n 1.2 400n 1.2 400.1n 0)
ven_seg5      en_seg5      0  pwl(0 0 697n 0 697.1n 1.2 800n 1.2 800.1n 0)
ven_s3_small  en_s3_small  0  pwl(0 0 392n 0 392.1n 1.2 500n 1.2 500.1n 0)
ven_s4_small  en_s4_small  0  pwl(0 0)
ven_s4_large  en_s4_large  0  pwl(0 0 600n 0 600.1n 1.2 700n 1.2 700.1n 0)
