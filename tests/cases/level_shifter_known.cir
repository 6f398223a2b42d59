* level-shifter measurement, known answer. IN crosses 0.6 V at 2.04 and
* 22.12 ns. OUT crosses 1.65 V 0.4 ns after the rising input and 0.9 ns
* after the falling one, OUTB 0.6 and 0.3 ns: 0.6 ns rising, 0.9 ns falling,
* 0.9 ns in all. Static current 2 + 1 nA with IN high and 0.5 + 4 nA with IN
* low: 4.5 nA.
vvin      vin          0  3.3
vvdd      vdd          0  1.2
vsense_vin  vin  vin_shifter  0
vsense_vdd  vdd  vdd_shifter  0
vin_pulse in           0  pulse(0 1.2 2n 80p 80p 20n 50n)
vout      out          0  pwl(0 0 2.34n 0 2.54n 3.3 22.92n 3.3 23.12n 0)
voutb     outb         0  pwl(0 3.3 2.54n 3.3 2.74n 0 22.32n 0 22.52n 3.3)
isink_vin vin_shifter  0  pwl(0 2n 30n 2n 30.1n 0.5n)
isink_vdd vdd_shifter  0  pwl(0 1n 30n 1n 30.1n 4n)
