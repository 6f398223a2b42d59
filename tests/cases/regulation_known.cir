* regulation measurement, known answer
* VOUT 1.2 V with a 40 mV peak-to-peak sine; VIN draws 0.5 mA at 3.3 V and
* VDD 50 uA at 1.2 V, so the efficiency is 1.2 mW / 1.71 mW = 70.18 %. The
* window holds whole periods of the sine and CFLY is steady, so no stored
* energy is taken out.
.param iload = 1m
.csparam iload = {iload}
.csparam t_settled = 2.52u
.csparam t_end = 3.02u
bvout  vout   0      v = 1.2 + 0.02*sin(2*3.14159265*20e6*time)
rvout  vout   0      1k
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      0.5m
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      50u

.subckt flying
vtop   top    0      2.4
vbot   bot    0      1.2
.ends flying
xdut   flying
