* stage edges in the other order: GS5 rises in 0.25 ns and falls in 0.5 ns,
* GS2 rises in 0.5 ns and falls in 1.0 ns, GS1 rises in 0.75 ns and falls
* in 0.25 ns
vvin      vin     0      3.0
vgs1      gs1     0      pwl(0 0 2n 0 2.75n 3.0 12n 3.0 12.25n 0 25n 0)
vgs2      gs2     0      pwl(0 0 2n 0 2.5n 3.0 12n 3.0 13n 0 25n 0)
vgs5      gs5     0      pwl(0 0 2n 0 2.25n 3.0 12n 3.0 12.5n 0 25n 0)
