* switch resistance, no sense source: the measurement must fail
vvout     vout_source    0        1.2
rvout     vout_source    vout     1
ibottom   0              bottom   2m
rswitch   bottom         vout     35
