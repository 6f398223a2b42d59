* merge_known_schematic.spice    schematic of merge_known.spice, drain on A
.subckt cell A B G H VSS
x1  A  G  B  VSS  sg13_hv_nmos  w=6u  l=0.6u  ng=3
x2  A  G  B  VSS  sg13_hv_nmos  w=2u  l=1.2u  ng=1
x3  A  H  B  VSS  sg13_hv_nmos  w=2u  l=0.6u  ng=1
x4  A  G  B  VSS  sg13_hv_nmos  w=1u  l=0.6u  ng=1
x5  A  B  VSS     rppd          w=4u  l=5u
.ends cell
