* two cells as the sign-off netlist gives them
.subckt inv_a Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv_a
.SUBCKT buf_b X A VDD VSS
xi1 n A VDD VSS inv_a
xi2 X n VDD VSS inv_a
.ENDS buf_b
