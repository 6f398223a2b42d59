* driver edges, gate never falls: the measurement must fail
vvin      vin     0      3.0
vgate     gate    0      pwl(0 0 2n 0 2.5n 3.0 25n 3.0)
rin       gate    in     1k
rload     in      0      1k
