* merge_schematic_ambiguous.spice    two fingers of one group drawn in
* opposite orientations in the schematic
.subckt cell D S Y A G VSS
xm1  D  G  S  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xm2  S  G  D  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xst  Y  A  VSS     stack
.ends cell
