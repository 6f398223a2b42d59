* merge_no_ends.spice    a netlist cut short before .ends
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.6u
