* level-shifter measurement, OUTB never switches: no delay figure
vvin      vin          0  3.3
vvdd      vdd          0  1.2
vsense_vin  vin  vin_shifter  0
vsense_vdd  vdd  vdd_shifter  0
vin_pulse in           0  pulse(0 1.2 2n 80p 80p 20n 50n)
vout      out          0  pwl(0 0 2.34n 0 2.54n 3.3 22.92n 3.3 23.12n 0)
voutb     outb         0  3.3
isink_vin vin_shifter  0  2n
isink_vdd vdd_shifter  0  1n
