* merge_schematic_fingers.spice    one finger more than is drawn
.subckt cell D S Y A G VSS
xm   D  G  S  VSS  sg13_lv_nmos  w=3u  l=0.13u  ng=3
xst  Y  A  VSS     stack
.ends cell
