* ---------------------------------------------------------------------------
* gate_driver.spice    tapered hv gate driver unit, 300 fF
* ---------------------------------------------------------------------------

.subckt gate_driver IN OUT VIN VSS

* Every device sees the full VIN across its gate oxide, so all NMOS use
* L = 0.6 um and all PMOS L = 0.5 um. Fingers are 2 um wide.

* stage 1
* Input about 5 fF, so that five units load a level shifter output with
* 25 fF. The NMOS is the stronger half: the low trip point catches the
* slow rising edge of the level shifter early.
xn1   n1   IN   VSS  VSS  sg13_hv_nmos w=1.2u l=0.6u ng=1
xp1   n1   IN   VIN  VIN  sg13_hv_pmos w=1u   l=0.5u ng=1

* stage 2
* PMOS twice the NMOS: fast rising n2 on the turn-on edge
xn2   n2   n1   VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1
xp2   n2   n1   VIN  VIN  sg13_hv_pmos w=4u   l=0.5u ng=2

* stage 3
* fan-out about 3 into the final stage
xn3   n3   n2   VSS  VSS  sg13_hv_nmos w=8u   l=0.6u ng=4
xp3   n3   n2   VIN  VIN  sg13_hv_pmos w=10u  l=0.5u ng=5

* final stage
* Sized for the S3 use, where VSS sits at VOUT and both devices see only
* VIN - VOUT = 1.5 V of gate drive: 34 um and 16 um give edges under 1 ns
* into 300 fF at ss_hot. Normal use is then much faster than needed.
xn4   n4   n3   VSS  VSS  sg13_hv_nmos w=16u  l=0.6u ng=8
xp4   n4   n3   VIN  VIN  sg13_hv_pmos w=34u  l=0.5u ng=17

* slew limit
* About 350 ohm in series keeps the edge near 0.3 ns into 300 fF at ff_cold,
* 3.6 V, to limit the in-rush of gate charge; the MOS resistance alone
* would give under 0.2 ns there. 4 um wide for the peak current of a few mA.
xr    n4   OUT  VSS       rppd         w=4u   l=5.2u

.ends gate_driver
