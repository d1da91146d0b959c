* zt_inv_1 at its drawn sizes, without parasitics
.subckt zt_inv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.2u
.ends zt_inv_1
