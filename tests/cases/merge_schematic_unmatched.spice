* merge_schematic_unmatched.spice    the pair drawn on other nets
.subckt cell D S Y A G VSS
xm   D  G  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2
xst  Y  A  VSS       stack
.ends cell
