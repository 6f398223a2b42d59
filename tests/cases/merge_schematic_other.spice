* merge_schematic_other.spice    schematic of another cell
.subckt other D S G VSS
xm   D  G  S  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2
.ends other
