* driver edges, swapped: the fall (0.5 ns) is now the slower edge
vvin      vin     0      3.0
vgate     gate    0      pwl(0 0 2n 0 2.25n 3.0 12n 3.0 12.5n 0 25n 0)
rin       gate    in     1k
rload     in      0      1k
