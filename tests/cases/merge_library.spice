* merge_library.spice    a standard cell for merge_reversed_schematic.spice
.subckt stack Y A VSS
XN0 Y A mid VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 mid A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
