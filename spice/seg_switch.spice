* ---------------------------------------------------------------------------
* seg_switch.spice    1:2:5 segmented phase-1 output switch
* ---------------------------------------------------------------------------
* BOT   flying-capacitor bottom plate
* VOUT  converter output
* GS1, GS2, GS5  segment gates, 0 to VIN

.subckt seg_switch BOT VOUT GS1 GS2 GS5 VSS

* segment 1, ballasted
* 25 um keeps its saturation current at ff_cold, 3.6 V under 20 mA;
* the rppd ballast (about 150 ohm) limits the charge of a single slot at
* high VIN and the first wake-up pulse
xm1   BOT  GS1  n1    VSS  sg13_hv_nmos w=25u  l=0.45u ng=5
xr1   n1   VOUT VSS        rppd         w=10u  l=5.5u

* segment 2
* twice segment 1, about 140 ohm at ss_hot, 2.7 V
xm2   BOT  GS2  VOUT  VSS  sg13_hv_nmos w=50u  l=0.45u ng=10

* segment 5
* five times segment 1; all three give about 35 ohm at ss_hot, 2.7 V
xm5   BOT  GS5  VOUT  VSS  sg13_hv_nmos w=125u l=0.45u ng=25

.ends seg_switch
