* Written for the spread test
.SUBCKT zt_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.38u l=0.2u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.2u ng=1
.ENDS
