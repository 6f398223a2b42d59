* ---------------------------------------------------------------------------
* gate_driver_large.spice    tapered hv gate driver, 1.2 pF
* ---------------------------------------------------------------------------

.subckt gate_driver_large IN OUT VIN VSS

* Four gate_driver units in one cell, every width four times the unit's,
* for the large parts of S1, S3 and S4. Every device sees the full VIN
* across its gate oxide, so all NMOS use L = 0.6 um and all PMOS L = 0.5 um.

* stage 1
* about 20 fF of input, as four units would load the level shifter
xn1   n1   IN   VSS  VSS  sg13_hv_nmos w=4.8u l=0.6u ng=4
xp1   n1   IN   VIN  VIN  sg13_hv_pmos w=4u   l=0.5u ng=4

* stage 2
xn2   n2   n1   VSS  VSS  sg13_hv_nmos w=8u   l=0.6u ng=4
xp2   n2   n1   VIN  VIN  sg13_hv_pmos w=16u  l=0.5u ng=8

* stage 3
xn3   n3   n2   VSS  VSS  sg13_hv_nmos w=32u  l=0.6u ng=16
xp3   n3   n2   VIN  VIN  sg13_hv_pmos w=40u  l=0.5u ng=20

* final stage
xn4   n4   n3   VSS  VSS  sg13_hv_nmos w=64u  l=0.6u ng=32
xp4   n4   n3   VIN  VIN  sg13_hv_pmos w=136u l=0.5u ng=68

* slew limit
* a quarter of the unit's 350 ohm, four rppd strips side by side
xr    n4   OUT  VSS       rppd         w=16u  l=5.2u

.ends gate_driver_large
