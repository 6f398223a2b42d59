* level-shifter measurement, known answer with the worst edge and the worst
* current in the other order. OUT crosses 1.1 ns after the rising input and
* 0.5 ns after the falling one, OUTB 0.2 and 0.7 ns: 1.1 ns rising, 0.7 ns
* falling, 1.1 ns in all. Static current 5 nA with IN high, 1 nA low.
vvin      vin          0  3.3
vvdd      vdd          0  1.2
vsense_vin  vin  vin_shifter  0
vsense_vdd  vdd  vdd_shifter  0
vin_pulse in           0  pulse(0 1.2 2n 80p 80p 20n 50n)
vout      out          0  pwl(0 0 3.04n 0 3.24n 3.3 22.52n 3.3 22.72n 0)
voutb     outb         0  pwl(0 3.3 2.14n 3.3 2.34n 0 22.72n 0 22.92n 3.3)
isink_vin vin_shifter  0  pwl(0 3n 30n 3n 30.1n 0.4n)
isink_vdd vdd_shifter  0  pwl(0 2n 30n 2n 30.1n 0.6n)
