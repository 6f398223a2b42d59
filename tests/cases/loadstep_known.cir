* load-step measurement, known answer: VOUT sits at 1.20 V, dips to 1.165 V
* after the step at 2.32 us and recovers, so the undershoot is 35 mV
vvout  vout   0      pwl(0 1.2 2.35u 1.2 2.45u 1.165 2.6u 1.2 2.82u 1.2)
rvout  vout   0      1k
