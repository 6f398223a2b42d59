* merge_garbled.spice    a MOS line without its width
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=8u l=0.6u
.ends cell
