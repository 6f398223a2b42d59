* merge_schematic_garbled.spice    schematic MOS line without its width
.subckt cell D S Y A G VSS
xm   D  G  S  VSS  sg13_lv_nmos  l=0.13u  ng=2
.ends cell
