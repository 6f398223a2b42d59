* merge_multiplier.spice    a finger with m=, which area sums cannot carry
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.6u m=2
.ends cell
