* merge_known.spice    three parallel fingers, one drawn source-first, and
* a finger of other length, gate and width kept apart
.subckt cell A B G H VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.6u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3p pd=12u as=5p ps=20u w=2u l=0.6u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=7p pd=28u as=11p ps=44u w=2u l=0.6u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1.2u pre_layout=0
X4 A H B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.6u pre_layout=0
X5 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.6u pre_layout=0
X6 A B rppd l=5u w=4u
Cw0 A VSS 1.5e-15
.ends cell
