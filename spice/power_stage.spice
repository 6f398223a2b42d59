* ---------------------------------------------------------------------------
* power_stage.spice    2:1 series-parallel stage, capacitors and switches
* ---------------------------------------------------------------------------
* Phase 1 connects VIN-S1-TOP, CFLY, BOT-S2-VOUT (S2 is seg_switch, outside).
* Phase 2 connects TOP-S3-VOUT and BOT-S4-VSS.
* G1W, G1S, G1L   S1 wake, small and large parts, active low, VIN to 0
* G3S, G3L        S3 small and large parts, VOUT to VIN
* G4S, G4L        S4 small and large parts, 0 to VIN

.subckt power_stage VIN TOP BOT VOUT G1W G1S G1L G3S G3L G4S G4L VSS

* ---------------------------------------------------------------------------
* S1: VIN to TOP, hv PMOS
* ---------------------------------------------------------------------------
* L 0.5 um because the gate carries the full VIN

* wake part, alone for the first 40 periods; 20 um and the rppd ballast
* hold the first in-rush pulse near 10 mA at ff_cold, 3.6 V
xs1w  nw   G1W  VIN  VIN  sg13_hv_pmos w=20u  l=0.5u ng=4
xr1w  nw   TOP  VSS       rppd         w=10u  l=5.5u

* small part, about 60 ohm at tt and 100 ohm at ss_hot, 2.7 V; the 40 ohm
* ballast holds the first phase after the wake-up window, which meets a
* flying capacitor still far from its working charge, under the in-rush limit
xs1s  ns   G1S  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
xr1s  ns   TOP  VSS       rppd         w=10u  l=1.5u

* large part, 14 ohm at ss_hot, 2.7 V; joins only at heavy load
xs1l  TOP  G1L  VIN  VIN  sg13_hv_pmos w=700u l=0.5u ng=70

* ---------------------------------------------------------------------------
* S3: TOP to VOUT, hv NMOS
* ---------------------------------------------------------------------------
* The gate swings VOUT to VIN, so at most 2.4 V lies across the oxide and
* L 0.45 um is allowed.

* small part, 70 ohm at ss_hot, 2.7 V
xs3s  TOP  G3S  VOUT VSS  sg13_hv_nmos w=100u l=0.45u ng=10

* large part, 12 ohm at ss_hot, 2.7 V
xs3l  TOP  G3L  VOUT VSS  sg13_hv_nmos w=600u l=0.45u ng=60

* ---------------------------------------------------------------------------
* S4: BOT to VSS, hv NMOS
* ---------------------------------------------------------------------------
* L 0.6 um because the gate carries the full VIN

* small part, 55 ohm at ss_hot, 2.7 V
xs4s  BOT  G4S  VSS  VSS  sg13_hv_nmos w=60u  l=0.6u  ng=6

* large part, 9.5 ohm at ss_hot, 2.7 V
xs4l  BOT  G4L  VSS  VSS  sg13_hv_nmos w=350u l=0.6u  ng=35

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* CFLY, 12 x 25 pF; its bottom plate (Metal5) sits on BOT, which swings by
* VOUT only, and carries 0.5 % of the MIM value to the substrate
xcf1  TOP BOT cap_cmim w=129.1u l=129.1u
xcf2  TOP BOT cap_cmim w=129.1u l=129.1u
xcf3  TOP BOT cap_cmim w=129.1u l=129.1u
xcf4  TOP BOT cap_cmim w=129.1u l=129.1u
xcf5  TOP BOT cap_cmim w=129.1u l=129.1u
xcf6  TOP BOT cap_cmim w=129.1u l=129.1u
xcf7  TOP BOT cap_cmim w=129.1u l=129.1u
xcf8  TOP BOT cap_cmim w=129.1u l=129.1u
xcf9  TOP BOT cap_cmim w=129.1u l=129.1u
xcf10 TOP BOT cap_cmim w=129.1u l=129.1u
xcf11 TOP BOT cap_cmim w=129.1u l=129.1u
xcf12 TOP BOT cap_cmim w=129.1u l=129.1u
xcfb  BOT VSS cparasitic c=1.5p

* COUT, 20 x 100 pF; its bottom plate sits on VSS, which shorts its
* bottom-plate parasitic, so none is added
xco1  VOUT VSS cap_cmim w=258.2u l=258.2u
xco2  VOUT VSS cap_cmim w=258.2u l=258.2u
xco3  VOUT VSS cap_cmim w=258.2u l=258.2u
xco4  VOUT VSS cap_cmim w=258.2u l=258.2u
xco5  VOUT VSS cap_cmim w=258.2u l=258.2u
xco6  VOUT VSS cap_cmim w=258.2u l=258.2u
xco7  VOUT VSS cap_cmim w=258.2u l=258.2u
xco8  VOUT VSS cap_cmim w=258.2u l=258.2u
xco9  VOUT VSS cap_cmim w=258.2u l=258.2u
xco10 VOUT VSS cap_cmim w=258.2u l=258.2u
xco11 VOUT VSS cap_cmim w=258.2u l=258.2u
xco12 VOUT VSS cap_cmim w=258.2u l=258.2u
xco13 VOUT VSS cap_cmim w=258.2u l=258.2u
xco14 VOUT VSS cap_cmim w=258.2u l=258.2u
xco15 VOUT VSS cap_cmim w=258.2u l=258.2u
xco16 VOUT VSS cap_cmim w=258.2u l=258.2u
xco17 VOUT VSS cap_cmim w=258.2u l=258.2u
xco18 VOUT VSS cap_cmim w=258.2u l=258.2u
xco19 VOUT VSS cap_cmim w=258.2u l=258.2u
xco20 VOUT VSS cap_cmim w=258.2u l=258.2u

* VIN decoupling, 4 x 25 pF; it supplies the switching edges so that the
* bond wire carries only their average
xcd1  VIN VSS cap_cmim w=129.1u l=129.1u
xcd2  VIN VSS cap_cmim w=129.1u l=129.1u
xcd3  VIN VSS cap_cmim w=129.1u l=129.1u
xcd4  VIN VSS cap_cmim w=129.1u l=129.1u

.ends power_stage
