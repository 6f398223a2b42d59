* stage edges with GS2 stuck low: no edge, so no figure
vvin      vin     0      3.0
vgs1      gs1     0      pwl(0 0 2n 0 2.25n 3.0 12n 3.0 12.5n 0 25n 0)
vgs2      gs2     0      0
vgs5      gs5     0      pwl(0 0 2n 0 2.5n 3.0 12n 3.0 13n 0 25n 0)
