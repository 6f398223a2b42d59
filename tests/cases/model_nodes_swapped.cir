* model nodes deck, known answer: CFLY 300 pF, 0.5 pF on BOT, 1.5 pF on TOP, COUT 2 nF
.param vin = 3.3  vdd = 1.2

.subckt power_stage VIN TOP BOT VOUT G1W G1S G1L G3S G3L G4S G4L VSS
cfly   TOP  BOT  300p
cbot   BOT  VSS  0.5p
ctop   TOP  VSS  1.5p
cout   VOUT VSS  2n
.ends power_stage

.subckt seg_switch BOT VOUT GS1 GS2 GS5 VSS
.ends seg_switch
