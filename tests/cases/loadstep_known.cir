* load-step measurement, known answer: VOUT sits at 1.20 V, dips to 1.165 V
* after the step at 2.2 us and recovers, so the undershoot is 35 mV
vvout  vout   0      pwl(0 1.2 2.25u 1.2 2.35u 1.165 2.5u 1.2 2.7u 1.2)
rvout  vout   0      1k
