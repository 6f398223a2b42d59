* no-load current measurement, known answer: 30 uA from VIN and 40 uA from
* VDD, each as a 50 % duty pulse train, so the total is 70 uA
bvout  vout   0      v = 1.2
rvout  vout   0      1k
vin    vin_s  0      3.3
vmin   vin_s  vin_p  0
iin    vin_p  0      pulse(0 60u 0 1n 1n 24n 50n)
vdd    vdd_s  0      1.2
vmdd   vdd_s  vdd_p  0
idd    vdd_p  0      pulse(0 80u 0 1n 1n 24n 50n)
