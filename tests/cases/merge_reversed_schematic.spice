* merge_reversed_schematic.spice    schematic of merge_reversed.spice
.subckt cell D S Y A G VSS
xm   D  G  S  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2
xst  Y  A  VSS     stack
.ends cell
