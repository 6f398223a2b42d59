* merge_reversed.spice    first finger of each group drawn against the
* schematic, one group inside a standard cell
.subckt cell D S Y A G VSS
X0 S G D VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=1u l=0.13u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=3p pd=12u as=5p ps=20u w=1u l=0.13u pre_layout=0
X2 xst_mid A Y VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2.5u w=0.74u l=0.13u pre_layout=0
X3 VSS A xst_mid VSS sg13_lv_nmos ad=0.4p pd=3.5u as=0.2p ps=1.5u w=0.74u l=0.13u pre_layout=0
.ends cell
