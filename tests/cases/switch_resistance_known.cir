* switch resistance, known answer: 2 mA through 35 ohm from bottom to vout
vvout     vout_source    0        1.2
rvout     vout_source    vout     1
ibottom   0              bottom_feed  2m
vsense    bottom_feed    bottom   0
rswitch   bottom         vout     35
