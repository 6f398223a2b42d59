* driver edges, known answer: VIN 3.0 V, gate rises 0 to 3 V in 0.5 ns from
* 2 ns and falls 3 to 0 V in 0.25 ns from 12 ns; 10 to 90 % takes 0.8 of each
vvin      vin     0      3.0
vgate     gate    0      pwl(0 0 2n 0 2.5n 3.0 12n 3.0 12.25n 0 25n 0)
rin       gate    in     1k
rload     in      0      1k
